* meltot bench: energy decision at idle and at the smallest charges
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/meltot_channel.spice
.include sipm.spice
.include fixture.spice
.include harness.spice

.param vdd=1.8 code=32 range_level=0 threshold=0 settled=1
.param level_run=1 low_run=0 high_run=0

* 80 fC for the level; then one pixel fired at once in the low range, or
* eight pixels in the LYSO profile in the high range, from the operating point
xlevel  cathode fired meltot_fire_once n={0.5*level_run} t0=0.2u
xlow    cathode fired meltot_fire_once n={1*low_run}     t0=4u
xhigh   cathode fired meltot_fire_lyso n={8*high_run}    t0=4u
* marker for the post-processing, through 0.5 V at the avalanche
vmark   mark 0 pwl(0 0 3.9995u 0 4.0005u 1 4.1u 1 4.101u 0)
rmark   mark 0 1meg

.control
set wr_singlescale
set wr_vecnames

* level of 80 fC
tran 0.05n 0.45u 0 1n
meas tran vt_level min v(xchan.vt) from=0.2u to=0.4u
alterparam threshold = $&vt_level
alterparam level_run = 0

alterparam low_run = 1
reset
tran 0.5n 6u 0 2n
wrdata energy_low.txt v(e_out) v(xchan.vint) v(mark)

alterparam low_run = 0
alterparam high_run = 1
alterparam range_level = 1
reset
tran 0.5n 6u 0 2n
wrdata energy_high.txt v(e_out) v(xchan.vint) v(mark)
.endc
.end
