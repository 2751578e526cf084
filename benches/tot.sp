* meltot bench: ToT at seven charges in each range
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/meltot_channel.spice
.include sipm.spice
.include fixture.spice
.include harness.spice

.param vdd=1.8 code=32 range_level=0 threshold=0 settled=1
.param level_run=1 low_run=0 high_run=0

* ------------------------------------------------------------------------------
* Charges and their windows
* ------------------------------------------------------------------------------
* Nominal ToT is 0.133 us a pixel in the low range and a pixel over 8 in the
* high range. Each window is 1.2 ToT + 1 us, so a corner's ToT still fits.
* The runs start from the operating point, where the baseline holder has
* settled.
.param t1=3u t2=4.16u t3=5.48u t4=7.28u t5=9.88u t6=14.88u t7=23.88u

xlevel  cathode fired meltot_fire_once n={0.5*level_run} t0=0.2u

xlow1   cathode fired meltot_fire_once n={1*low_run}     t0={t1}
xlow2   cathode fired meltot_fire_once n={2*low_run}     t0={t2}
xlow3   cathode fired meltot_fire_once n={5*low_run}     t0={t3}
xlow4   cathode fired meltot_fire_once n={10*low_run}    t0={t4}
xlow5   cathode fired meltot_fire_once n={25*low_run}    t0={t5}
xlow6   cathode fired meltot_fire_once n={50*low_run}    t0={t6}
xlow7   cathode fired meltot_fire_once n={100*low_run}   t0={t7}

xhigh1  cathode fired meltot_fire_lyso n={8*high_run}    t0={t1}
xhigh2  cathode fired meltot_fire_lyso n={16*high_run}   t0={t2}
xhigh3  cathode fired meltot_fire_lyso n={40*high_run}   t0={t3}
xhigh4  cathode fired meltot_fire_lyso n={80*high_run}   t0={t4}
xhigh5  cathode fired meltot_fire_lyso n={200*high_run}  t0={t5}
xhigh6  cathode fired meltot_fire_lyso n={400*high_run}  t0={t6}
xhigh7  cathode fired meltot_fire_lyso n={800*high_run}  t0={t7}

* marker for the post-processing, through 0.5 V at each avalanche
vmark   mark 0 pwl(0 0 {t1-0.5n} 0 {t1+0.5n} 1 {t1+0.1u} 1 {t1+0.1u+1n} 0
+                  {t2-0.5n} 0 {t2+0.5n} 1 {t2+0.1u} 1 {t2+0.1u+1n} 0
+                  {t3-0.5n} 0 {t3+0.5n} 1 {t3+0.1u} 1 {t3+0.1u+1n} 0
+                  {t4-0.5n} 0 {t4+0.5n} 1 {t4+0.1u} 1 {t4+0.1u+1n} 0
+                  {t5-0.5n} 0 {t5+0.5n} 1 {t5+0.1u} 1 {t5+0.1u+1n} 0
+                  {t6-0.5n} 0 {t6+0.5n} 1 {t6+0.1u} 1 {t6+0.1u+1n} 0
+                  {t7-0.5n} 0 {t7+0.5n} 1 {t7+0.1u} 1 {t7+0.1u+1n} 0)
rmark   mark 0 1meg

.control
set wr_singlescale
set wr_vecnames

* level of 80 fC
tran 0.05n 0.45u 0 1n
meas tran vt_level min v(xchan.vt) from=0.2u to=0.4u
alterparam threshold = $&vt_level
alterparam level_run = 0

* low range, fired at once
alterparam low_run = 1
reset
tran 1n 41u 0 2n
wrdata tot_low.txt v(e_out) v(in) v(mark)

* high range, LYSO profile
alterparam low_run = 0
alterparam high_run = 1
alterparam range_level = 1
reset
tran 1n 41u 0 2n
wrdata tot_high.txt v(e_out) v(in) v(mark)

.endc
.end
