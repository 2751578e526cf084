* meltot bench: conductance at vint over the swing, both ranges
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/meltot_channel.spice
.include sipm.spice
.include fixture.spice
.include pins.spice

.param vdd=1.8 code=32 range_level=0 threshold=0 settled=1

* ------------------------------------------------------------------------------
* Channel blocks, with vint at the top for the test current
* ------------------------------------------------------------------------------
.include front_end.spice
vloop   boost cg 0
xtdisc  vdd 0 vt vth_t t_out nb pb                                      meltot_timing_disc
xepath  vdd 0 mg range vth_e e_out vint dsense dref nb pb ncas ncas     meltot_energy_path
xedisc  vdd 0 dsense dref e_out nb pb                                   meltot_energy_disc
xtload  t_out vdd 0 meltot_output_load
xeload  e_out vdd 0 meltot_output_load

* 2 uA out of vint for 1.6 us takes it more than 0.9 V under the baseline at
* every MIM corner. Then 0.5 uA into vint, with the return current, brings it
* back within some 5 us, well before the watchdog, and the sources on vint
* are read on that ramp. An ideal source adds no conductance.
itest   vint 0 pwl(0 0 2u 0 2.001u 2u 3.6u 2u 3.601u -0.5u 12u -0.5u 12.001u 0)
* marker for the post-processing, through 0.5 V where the ramp starts
vmark   mark 0 pwl(0 0 3.6005u 0 3.6015u 1 3.7u 1 3.701u 0)
rmark   mark 0 1meg

.control
set wr_singlescale
set wr_vecnames
foreach selected 0 1
  alterparam range_level = $selected
  reset
  save v(vint) v(vth_e) v(mark) @m.xepath.xmretc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xepath.xmipc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xepath.xmcas.msky130_fd_pr__nfet_01v8_lvt[id]
  tran 2n 12u 0 5n
  let return_a = abs(@m.xepath.xmretc.msky130_fd_pr__pfet_01v8_lvt[id])
  let standing_a = abs(@m.xepath.xmipc.msky130_fd_pr__pfet_01v8_lvt[id])
  let cascode_a = @m.xepath.xmcas.msky130_fd_pr__nfet_01v8_lvt[id]
  wrdata vint_{$selected}.txt v(vint) v(vth_e) v(mark) return_a standing_a cascode_a
end
.endc
.end
