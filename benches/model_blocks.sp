* meltot model bench: input blocks, energy path and discriminators placed one by one
.include model_setup.spice
.include sipm.spice
.include fixture.spice
.include pins.spice

.param code=32 range_level=0 threshold=0 settled=1
.param pull_current=0 step_current=0 vt_hold=0 hold_resistance=1e12

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
.include front_end.spice
vloop   boost cg 0
xepath  vdd 0 mg range vth_e e_out vint dsense dref nb pb ncas ncas   meltot_energy_path
xedisc  vdd 0 dsense dref e_out nb pb                                 meltot_energy_disc
xtdisc  vdd 0 vt vth_t t_out nb pb                                    meltot_timing_disc
xtload  t_out vdd 0 meltot_output_load
xeload  e_out vdd 0 meltot_output_load
.include model_blocks_nodeset.spice

* ------------------------------------------------------------------------------
* Test currents and AC probe
* ------------------------------------------------------------------------------
* ipull draws a current out of vint from 5 to 205 ns; istep adds a current
* into the pin, beside the SiPM, from 5 to 605 ns.
ipull   vint    0     pwl(0 0 5n 0 6n {pull_current} 205n {pull_current} 206n 0)
istep   0       anode pwl(0 0 5n 0 6n {step_current} 605n {step_current} 606n 0)
itest   0       anode dc 0 ac 1

* The energy runs hold vt at its idle level through 1 Ohm. Each edge of the
* step swings vt by some 150 mV, which kicks nb, and through the input bias
* source's reference and its 0.7 MHz filter the 600 uA source then settles
* with 0.3 us tails that the copy carries into the slope windows.
vhold   vt_held 0     dc {vt_hold}
rhold   vt      vt_held {hold_resistance}

.control
set wr_singlescale
set wr_vecnames
alterparam threshold = $threshold
alterparam range_level = $range_level

* stage 1: operating point, and Zin and vt per pin current from 100 kHz to 10 GHz
if $stage = 1
  reset
  save all @m.xepath.xmretc.msky130_fd_pr__pfet_01v8_lvt[id]
  op
  let return_current = @m.xepath.xmretc.msky130_fd_pr__pfet_01v8_lvt[id]
  let vt_idle = v(vt)
  print return_current vt_idle > model_blocks_op.txt
  ac dec 20 100k 10G
  let zin_re = real(v(in)/i(vinput))
  let zin_im = imag(v(in)/i(vinput))
  let vt_re = real(v(vt)/i(vinput))
  let vt_im = imag(v(vt)/i(vinput))
  wrdata model_front.txt zin_re zin_im vt_re vt_im
end

* stage 2: current out of vint, and vint's return after it
if $stage = 2
  alterparam pull_current = $pull_current
  alterparam vt_hold = $vt_hold
  alterparam hold_resistance = 1
  reset
  save v(vint)
  tran 1n 1.02u 0 2n
  wrdata model_pull_{$range_level}.txt v(vint)
end

* stage 3: current step into the pin, until e_out falls
if $stage = 3
  alterparam step_current = $step_current
  alterparam vt_hold = $vt_hold
  alterparam hold_resistance = 1
  reset
  save v(vint) v(e_out)
  stop when time > 700n when v(e_out) < $half
  tran 1n 4u 0 2n
  wrdata model_step_{$range_level}.txt v(vint) v(e_out)
end
.endc
.end
