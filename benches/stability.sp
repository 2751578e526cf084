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

xepath  vdd 0 mg range vth_e e_out vint dsense dref nb pb ncas ncas   meltot_energy_path
xedisc  vdd 0 dsense dref e_out nb pb                       meltot_energy_disc
xeload  e_out vdd 0 meltot_output_load

* Tian probe at the booster output: series voltage, then injected current
vprobe  boost cg dc 0 ac {probe_v}
iprobe  0 boost dc 0 ac {probe_i}

.control
set wr_singlescale
set wr_vecnames
foreach level 0 32 63
  alterparam code = $level
  set probed = boost
  set result = stability_{$level}
  .include tian_probe.spice
end
.endc
.end
