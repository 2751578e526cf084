* meltot bench: two SiPM pulses through the whole channel
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/meltot_channel.spice
.include sipm.spice
.include fixture.spice
.include harness.spice

.param vdd=1.8 code=32 range_level=0 threshold=0 settled=1
.param level_run=1 first_pixels=10

* 80 fC for the level, then 1.6 pC and 8 pC fired at once. make sim fires
* one pixel first instead (ngspice -D first_pixels=1).
xlevel  cathode fired meltot_fire_once n={0.5*level_run}    t0=0.2u
xsmall  cathode fired meltot_fire_once n={first_pixels*(1-level_run)} t0=2u
xlarge  cathode fired meltot_fire_once n={50*(1-level_run)} t0=5u
* marker for the post-processing, through 0.5 V at each avalanche
vmark   mark 0 pwl(0 0 1.9995u 0 2.0005u 1 2.1u 1 2.101u 0 4.9995u 0 5.0005u 1 5.1u 1 5.101u 0)
rmark   mark 0 1meg

.control
set wr_singlescale
set wr_vecnames
if $?first_pixels
  alterparam first_pixels = $first_pixels
end

* level of 80 fC
tran 0.05n 0.45u 0 1n
meas tran vt_level min v(xchan.vt) from=0.2u to=0.4u
alterparam threshold = $&vt_level
alterparam level_run = 0
reset

* ToT near 1 and 5 us; 1 us after the second the channel must be idle
tran 0.1n 14u 0 2n
wrdata channel.txt v(t_out) v(e_out) v(in) v(mark)
.endc
.end
