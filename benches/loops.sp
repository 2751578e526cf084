* meltot bench: step responses of the clamp, baseline holder and vt holder
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/meltot_channel.spice
.include sipm.spice
.include fixture.spice
.include pins.spice

.param vdd=1.8 code=32 range_level=0 threshold=0 settled=1
.param level_run=1 step_on=0

* ------------------------------------------------------------------------------
* Channel blocks, with vint and vt at the top for the test currents
* ------------------------------------------------------------------------------
.include front_end.spice
vloop   boost cg 0
xtdisc  vdd 0 vt vth_t t_out nb pb                          meltot_timing_disc
xepath  vdd 0 mg range vth_e e_out vint dsense dref nb pb ncas ncas   meltot_energy_path
xedisc  vdd 0 dsense dref e_out nb pb                       meltot_energy_disc
xtload  t_out vdd 0 meltot_output_load
xeload  e_out vdd 0 meltot_output_load
xlevel  cathode fired meltot_fire_once n={0.5*level_run} t0=0.2u

* Test currents with 1 ns edges, from the operating point: 20 nA into vint
* (an eighth of I) from 3 to 11 us, then 2 uA into vt (5 mV, under the
* threshold) from 13 to 21 us.
iclamp  0 vint pwl(0 0 3u 0 3.001u {20n*step_on} 11u {20n*step_on} 11.001u 0)
itiming 0 vt   pwl(0 0 13u 0 13.001u {2u*step_on} 21u {2u*step_on} 21.001u 0)
* marker for the post-processing, through 0.5 V at each edge
vmark   mark 0 pwl(0 0 2.9995u 0 3.0005u 1 3.1u 1 3.101u 0 10.9995u 0 11.0005u 1 11.1u 1 11.101u 0
+                  12.9995u 0 13.0005u 1 13.1u 1 13.101u 0 20.9995u 0 21.0005u 1 21.1u 1 21.101u 0)
rmark   mark 0 1meg

.control
set wr_singlescale
set wr_vecnames

* level of 80 fC
tran 0.05n 0.45u 0 1n
meas tran vt_level min v(vt) from=0.2u to=0.4u
alterparam threshold = $&vt_level
alterparam level_run = 0
alterparam step_on = 1

foreach selected 0 1
  alterparam range_level = $selected
  reset
  save v(vint) v(vt) v(mark) @m.xepath.xmclamp.msky130_fd_pr__nfet_01v8[id]
  tran 2n 23u 0 5n
  let clamp_current = @m.xepath.xmclamp.msky130_fd_pr__nfet_01v8[id]
  wrdata loops_{$selected}.txt clamp_current v(vint) v(vt) v(mark)
end
.endc
.end
