* meltot model bench: timing discriminator driven by the model's vt
.include model_setup.spice
.include fixture.spice
.include pins.spice

.param code=32 range_level=0 threshold=0 settled=1

* ------------------------------------------------------------------------------
* Discriminator, its bias and its load
* ------------------------------------------------------------------------------
* model_vt.spice holds vvt, a pwl of the model's vt for one pixel at 5 ns
* and ten pixels at 45 ns. It drives vt through 10 Ohm, because the model's
* vt already carries the discriminator's own input load.
xbias   vdd 0 ibias nb pb                 meltot_bias
xtdisc  vdd 0 vt vth_t t_out nb pb        meltot_timing_disc
xtload  t_out vdd 0                       meltot_output_load
.include model_vt.spice
rvt     vt_src   vt       10

.control
set wr_singlescale
set wr_vecnames
alterparam threshold = $threshold
reset
save v(t_out) v(vt)
tran 0.01n 52n 0 0.05n
wrdata model_comparator.txt v(t_out) v(vt)
.endc
.end
