* ==============================================================================
* meltot_channel.spice  SiPM readout channel, top cell
* ==============================================================================

.include meltot_bias.spice
.include meltot_input_bias.spice
.include meltot_input_stage.spice
.include meltot_dac.spice
.include meltot_timing_disc.spice
.include meltot_energy_path.spice
.include meltot_energy_disc.spice

.subckt meltot_channel vdd vss in ibias vth_t vth_e range dac0 dac1 dac2 dac3 dac4 dac5 t_out e_out

xbias   vdd vss ibias nb pb                                   meltot_bias
xinbias vdd vss nb pb nbf pbf pbs vt                              meltot_input_bias
xinput  vdd vss in vreg boost boost mg vt nbf pbf pbs pb          meltot_input_stage
xdac    vdd vss dac0 dac1 dac2 dac3 dac4 dac5 vreg nb pb      meltot_dac
xtdisc  vdd vss vt vth_t t_out nb pb                          meltot_timing_disc
xepath  vdd vss mg range vth_e e_out vint dsense dref nb pb ncas ncas   meltot_energy_path
xedisc  vdd vss dsense dref e_out nb pb                       meltot_energy_disc

* estimated wire loads
cwnb    nb    vss 50f  $ estimated wire load, bias rail to every block
cwpb    pb    vdd 50f  $ estimated wire load, bias rail to every block
cwmg    mg    vss 30f  $ estimated wire load, mirror gate to the energy copy
cwvreg  vreg  vss 20f  $ estimated wire load, DAC to booster

.ends meltot_channel
