* ==============================================================================
* meltot_input_bias.spice  Rail filters and idle holder of the timing node
* ==============================================================================

.subckt meltot_input_bias vdd vss nb pb nbf pbf pbs vt

* ------------------------------------------------------------------------------
* Bias rail filters
* ------------------------------------------------------------------------------
xrfp    pb   pbf  vdd  sky130_fd_pr__res_high_po_0p35 l=96 $ 100 kOhm
xcfp    pbf  vdd  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, pole near 0.8 MHz with the gates on pbf
xmsn    pbsr nb   vss  vss  sky130_fd_pr__nfet_01v8     w=8   l=2              ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1 unit, 10 uA
xmsd    pbsr pbsr vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=32  l=2              ad=9.28 as=9.28 pd=64.6 ps=64.6 $ diode of the input bias source, a quarter of the unit density
xrfs    pbsr pbs  vdd  sky130_fd_pr__res_high_po_0p35 l=9.6 $ 10 kOhm, pole near 0.7 MHz with the bias source gate, so the mirror settles within 2 us of power-up
xcfs    pbs  vdd  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF beside some 20 pF of bias source gate
xrfn    nb   nbf  vss  sky130_fd_pr__res_high_po_0p35 l=96 $ 100 kOhm
xcfn    nbf  vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF; with the gates on nbf the pole is near 0.3 MHz

* ------------------------------------------------------------------------------
* Idle holder of vt
* ------------------------------------------------------------------------------
* A slow loop trims the load so that idle vt equals vref, which is ground
* referred and flat in temperature. Without it idle vt follows vdd almost one
* for one, and moves with the DAC code through the bias source's drift.
xmvr    vref vref vss  vss  sky130_fd_pr__nfet_01v8     w=1.4 l=2              ad=0.41 as=0.41 pd=3.38 ps=3.38 $ 7 uA/sq, the density where Vgs is flat from -20 to 85 C
xmvrp   vref pbf  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8   l=2              ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1 unit, from the filtered rail so that kicks on pb do not move vt
xmht    htail nb  vss  vss  sky130_fd_pr__nfet_01v8     w=1.5 l=16             ad=0.44 as=0.44 pd=3.58 ps=3.58 $ near 250 nA, slews the 2 pF at about 0.1 V/us so vt settles before the benches fire at 30 us
xmhp    hdio vt   htail vss sky130_fd_pr__nfet_01v8_lvt w=4   l=4              ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vt on the diode side, so hgate rises when vt is high
xmhn    hgate vref htail vss sky130_fd_pr__nfet_01v8_lvt w=4   l=4              ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmhp
xmhd    hdio hdio vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=8              ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=8 keeps the offset small as hgate moves with the supply
xmho    hgate hdio vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2   l=8              ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmhd
xch     hgate vss  sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                                      $ 2 pF integrator; from 0 V at power-up, so vt starts high and t_out low
xmhl    vt   hgate hsrc vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=0.5 nf=12  ad=27.8 as=32.5 pd=206  ps=238  $ trimmed share of the load, 40 to 500 uA over corners; L=0.5 keeps vt light
xrhs    vdd  hsrc vss  sky130_fd_pr__res_high_po_0p69 l=1                                                   $ about 1 kOhm degeneration lowers the loop gain

.ends meltot_input_bias
