* meltot bench: timing discrimination at the 80 fC level
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/meltot_channel.spice
.include sipm.spice
.include fixture.spice
.include harness.spice

.param vdd=1.8 code=32 range_level=0 threshold=0 settled=1
.param level_run=1

* 80 fC for the level, then 160 fC and 40 fC against it
xlevel  cathode fired meltot_fire_once n={0.5*level_run}       t0=0.2u
xone    cathode fired meltot_fire_once n={1.0*(1-level_run)}   t0=2u
xquart  cathode fired meltot_fire_once n={0.25*(1-level_run)}  t0=4u
* marker for the post-processing, through 0.5 V at each avalanche
vmark   mark 0 pwl(0 0 1.9995u 0 2.0005u 1 2.1u 1 2.101u 0 3.9995u 0 4.0005u 1 4.1u 1 4.101u 0)
rmark   mark 0 1meg

.control
set wr_singlescale
set wr_vecnames

* level of 80 fC: the lowest vt of a half pixel
tran 0.05n 0.45u 0 1n
meas tran vt_idle   avg v(xchan.vt) from=0.1u to=0.19u
meas tran vt_level  min v(xchan.vt) from=0.2u to=0.4u
let level_80fc_mv = (vt_idle - vt_level)*1e3
print level_80fc_mv
alterparam threshold = $&vt_level
alterparam level_run = 0
reset

* one pixel and a quarter pixel at that threshold
tran 0.05n 5u 0 1n
wrdata discrimination.txt v(t_out) v(xchan.vt) v(mark)
.endc
.end
