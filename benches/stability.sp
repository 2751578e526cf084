* meltot bench: regulated-cascode loop gain, codes 0, 32 and 63
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/meltot_channel.spice
.include sipm.spice
.include fixture.spice
.include pins.spice

.param vdd=1.8 code=32 range_level=0 threshold=0 settled=1
.param probe_v=1 probe_i=0

* ------------------------------------------------------------------------------
* Channel blocks, with the booster output and the common-gate gate apart
* ------------------------------------------------------------------------------
.include front_end.spice
xtdisc  vdd 0 vt vth_t t_out nb pb                          meltot_timing_disc
xtload  t_out vdd 0 meltot_output_load

* The energy path loads mg only through the gates of its two copies, so they
* stand in for it here: the whole path's operating point at ss_cold lands in
* the baseline holder's latched state through a transient that may not end.
xcopyl  copy mg 0 0   sky130_fd_pr__nfet_01v8_lvt w=30   l=0.5 nf=8 ad=4.35  as=5.44  pd=32.3 ps=40.4
xcopyh  copy mg 0 0   sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5      ad=1.087 as=1.087 pd=8.08 ps=8.08
vcopy   copy 0 0.48

* Tian probe at the booster output: series voltage, then injected current
vprobe  boost cg dc 0 ac {probe_v}
iprobe  0 boost dc 0 ac {probe_i}

.control
set wr_singlescale
set wr_vecnames
foreach level 0 32 63
  alterparam code = $level
  alterparam probe_v = 1
  alterparam probe_i = 0
  reset
  ac dec 20 1k 10G
  let v_re = real(v(boost))
  let v_im = imag(v(boost))
  let i_re = real(i(vprobe))
  let i_im = imag(i(vprobe))
  wrdata stability_{$level}_voltage.txt v_re v_im i_re i_im

  alterparam probe_v = 0
  alterparam probe_i = 1
  reset
  ac dec 20 1k 10G
  let v_re = real(v(boost))
  let v_im = imag(v(boost))
  let i_re = real(i(vprobe))
  let i_im = imag(i(vprobe))
  wrdata stability_{$level}_current.txt v_re v_im i_re i_im
end
.endc
.end
