* meltot bench: trip point and hysteresis of the timing discriminator
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/meltot_bias.spice
.include ../cells/meltot_timing_disc.spice
.include fixture.spice

.param vdd=1.8
.param threshold=0.91 swing=0.02

* ------------------------------------------------------------------------------
* Discriminator, its bias and its load
* ------------------------------------------------------------------------------
vdd     vdd      0        {vdd}
ibias   vdd      ibias    10u
xbias   vdd 0 ibias nb pb                 meltot_bias
xtdisc  vdd 0 vt vth_t t_out nb pb        meltot_timing_disc
xtload  t_out vdd 0                       meltot_output_load

* ------------------------------------------------------------------------------
* Threshold and input
* ------------------------------------------------------------------------------
* The holder keeps idle vt near 0.92 V at every corner, and the channel's
* threshold sits about 13 mV under it. vt comes through the 2.6 kOhm timing
* load and ramps at 1 mV/us, down past vth_t and back.
vtht    tht_src  0        {threshold}
rtht    tht_src  vth_t    1k
vvt     vt_src   0        pwl(0 {threshold+swing} 5u {threshold+swing} 45u {threshold-swing} 85u {threshold+swing})
rvt     vt_src   vt       2.6k

.control
tran 10n 85u 0 20n
let half = v(vdd)[0]/2

* trip on the falling ramp, release on the rising one, each against vth_t
meas tran vt_trip      find v(vt)    when v(t_out)=$&half rise=1
meas tran th_trip      find v(vth_t) when v(t_out)=$&half rise=1
meas tran vt_release   find v(vt)    when v(t_out)=$&half fall=1
meas tran th_release   find v(vth_t) when v(t_out)=$&half fall=1
let trip_offset_mv = (vt_trip - th_trip)*1e3
let hysteresis_mv  = (vt_release - th_release - vt_trip + th_trip)*1e3
print trip_offset_mv hysteresis_mv
.endc
.end
