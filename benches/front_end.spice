* ==============================================================================
* front_end.spice  Bias, input stage, DAC and SiPM, block by block
* ==============================================================================
* Decks that place the blocks one by one include this after pins.spice. They
* join the booster output boost to the common-gate gate cg themselves, or
* break the loop there with the stability probe. vinput measures the current
* that enters the pin.

xbias   vdd 0 ibias nb pb                                   meltot_bias
xinbias vdd 0 nb pb nbf pbf pbs vt                              meltot_input_bias
xinput  vdd 0 in vreg boost cg mg vt nbf pbf pbs pb             meltot_input_stage
xdac    vdd 0 dac0 dac1 dac2 dac3 dac4 dac5 vreg nb pb      meltot_dac
xsipm   anode cathode fired meltot_sipm nfired=1
vcath   cathode 0 31.81
vinput  anode in 0
