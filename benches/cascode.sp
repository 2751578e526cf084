* meltot bench: loop gain of the regulated cascode at nsum, both ranges
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/meltot_channel.spice
.include sipm.spice
.include fixture.spice
.include pins.spice

.param vdd=1.8 code=32 range_level=0 threshold=0 settled=1
.param probe_v=1 probe_i=0

* ------------------------------------------------------------------------------
* Channel blocks, with the cascode amplifier output and the cascode gate apart
* ------------------------------------------------------------------------------
.include front_end.spice
vloop   boost cg 0
xtdisc  vdd 0 vt vth_t t_out nb pb                                      meltot_timing_disc
xepath  vdd 0 mg range vth_e e_out vint dsense dref nb pb ncg gcas      meltot_energy_path
xedisc  vdd 0 dsense dref e_out nb pb                                   meltot_energy_disc
xtload  t_out vdd 0 meltot_output_load
xeload  e_out vdd 0 meltot_output_load

* Tian probe at the amplifier output: series voltage, then injected current
vprobe  ncg gcas dc 0 ac {probe_v}
iprobe  0 ncg dc 0 ac {probe_i}

.control
set wr_singlescale
set wr_vecnames
foreach selected 0 1
  alterparam range_level = $selected
  set probed = ncg
  set result = cascode_{$selected}
  .include tian_probe.spice
end
.endc
.end
