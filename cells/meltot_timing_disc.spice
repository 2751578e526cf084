* ==============================================================================
* meltot_timing_disc.spice  Timing comparator with hysteresis
* ==============================================================================

.subckt meltot_timing_disc vdd vss vt vth_t t_out nb pb

* pb is not used.

* ------------------------------------------------------------------------------
* First stage: resistor-loaded pair
* ------------------------------------------------------------------------------
* Resistor loads keep the low-Vt PMOS mismatch out of the offset. vt sits
* about 0.7 V below vdd at every corner, which leaves no room for a PMOS pair.
xmt1     tail1     nb        vss     vss  sky130_fd_pr__nfet_01v8     w=64    l=2    ad=18.56  as=18.56  pd=128.6  ps=128.6  $ 8 units, 80 uA
* The pair is four units a side, separate instances so that each unit draws
* its own mismatch, placed ABBA / BAAB common-centroid in the layout.
xmin1    out1a     vt        tail1   vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 4 x WL=6 a side: 1.8 mV pair sigma, about 105 fF on vt
xmin2    out1a     vt        tail1   vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58
xmin3    out1a     vt        tail1   vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58
xmin4    out1a     vt        tail1   vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58
xmref1   out1b     vth_t     tail1   vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58  $ matched to xmin1 to xmin4
xmref2   out1b     vth_t     tail1   vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58
xmref3   out1b     vth_t     tail1   vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58
xmref4   out1b     vth_t     tail1   vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58
xrla     vdd       out1a     vss     sky130_fd_pr__res_high_po_0p69 l=36 $ 17.5 kOhm, 0.7 V drop at 40 uA
xrlb     vdd       out1b     vss     sky130_fd_pr__res_high_po_0p69 l=36 $ matched to xrla

* ------------------------------------------------------------------------------
* Second stage: pair with mirror load
* ------------------------------------------------------------------------------
xmt2     tail2     nb        vss     vss  sky130_fd_pr__nfet_01v8     w=32    l=2    ad=9.28   as=9.28   pd=64.58  ps=64.58  $ 4 units, 40 uA
xm2a     out2      out1a     tail2   vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ offset is divided by the first-stage gain
xm2b     mirror    out1b     tail2   vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched to xm2a
xm2d     mirror    mirror    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 20 uA, 5 uA/um
xm2m     out2      mirror    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ mirror output

* ------------------------------------------------------------------------------
* Hysteresis
* ------------------------------------------------------------------------------
* While t_out is high, 2 uA is pulled from out1b. The falling trip stays at
* vth_t and the release moves about 3 mV above it.
xmhs     out1b     t_out     hyst    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ switch
xmhi     hyst      nb        vss     vss  sky130_fd_pr__nfet_01v8     w=1.6   l=2    ad=0.464  as=0.464  pd=3.78   ps=3.78   $ 0.2 units, 2 uA

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
* xm3p runs at the density of xm2d, so out3 swings where out2 sits at balance
* and no systematic offset is left for the inverters.
xm3p     out3      out2      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 20 uA at balance, as xm2d
xm3n     out3      nb        vss     vss  sky130_fd_pr__nfet_01v8     w=16    l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 2 units, 20 uA
xmb1n    out4      out3      vss     vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ first inverter
xmb1p    out4      out3      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ first inverter
xmb2n    t_out     out4      vss     vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drives a 2x inverter and 20 fF
xmb2p    t_out     out4      vdd     vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ drives a 2x inverter and 20 fF

.ends meltot_timing_disc
