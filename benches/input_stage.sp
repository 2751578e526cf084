* meltot bench: input impedance of the input stage at 10 MHz, codes 0, 32 and 63
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/meltot_bias.spice
.include ../cells/meltot_input_bias.spice
.include ../cells/meltot_input_stage.spice
.include ../cells/meltot_dac.spice
.include sipm.spice
.include pins.spice

.param vdd=1.8 code=32 range_level=0 threshold=0 settled=1

* ------------------------------------------------------------------------------
* Input stage with its bias, its DAC and the SiPM
* ------------------------------------------------------------------------------
.include front_end.spice
vloop   boost cg 0

* The energy path loads mg only through the gates of its two copies.
xcopyl  copy mg 0 0   sky130_fd_pr__nfet_01v8_lvt w=30   l=0.5 nf=8 ad=4.35  as=5.44  pd=32.3 ps=40.4
xcopyh  copy mg 0 0   sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5      ad=1.087 as=1.087 pd=8.08 ps=8.08
vcopy   copy 0 0.48

* test current beside the SiPM; vinput measures what enters the pin
itest   0 anode dc 0 ac 1

.control
foreach level 0 32 63
  alterparam code = $level
  reset
  op
  let in_v = v(in)
  print in_v
  ac lin 1 10meg 10meg
  let zin_10meg_ohm = mag(v(in)/i(vinput))
  print zin_10meg_ohm
end
.endc
.end
