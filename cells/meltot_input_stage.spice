* ==============================================================================
* meltot_input_stage.spice  Regulated common gate, mirror and timing load
* ==============================================================================

.subckt meltot_input_stage vdd vss in vreg boost cg mg vt nbf pbf pbs pb

* ------------------------------------------------------------------------------
* Input branch: bias source, common gate, mirror master
* ------------------------------------------------------------------------------
xmbias1 in   pbs  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=960 l=2   nf=40 ad=139 as=146 pd=972  ps=1020 $ 600 uA in two halves at a quarter of the unit density, saturated 0.2 V under vdd at ss_hot
xmbias2 in   pbs  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=960 l=2   nf=40 ad=139 as=146 pd=972  ps=1020
xmcg    mg   cg   in   in   sky130_fd_pr__pfet_01v8_lvt w=480 l=0.35 nf=16 ad=69.6 as=74.0 pd=512 ps=544 $ 1.25 uA/um, gm near 6.5 mS; own well on in, so no body effect
xmmst1  mg   mg   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.5 nf=2  ad=4.35 as=4.64 pd=34   ps=36.1 $ master, 8 units interleaved with the copy; Vgs near 0.59 V, below the common gate's drain limit at code 0
xmmst2  mg   mg   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.5 nf=2  ad=4.35 as=4.64 pd=34   ps=36.1
xmmst3  mg   mg   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.5 nf=2  ad=4.35 as=4.64 pd=34   ps=36.1
xmmst4  mg   mg   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.5 nf=2  ad=4.35 as=4.64 pd=34   ps=36.1
xmmst5  mg   mg   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.5 nf=2  ad=4.35 as=4.64 pd=34   ps=36.1
xmmst6  mg   mg   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.5 nf=2  ad=4.35 as=4.64 pd=34   ps=36.1
xmmst7  mg   mg   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.5 nf=2  ad=4.35 as=4.64 pd=34   ps=36.1
xmmst8  mg   mg   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.5 nf=2  ad=4.35 as=4.64 pd=34   ps=36.1

* ------------------------------------------------------------------------------
* Booster: NMOS pair on in and vreg, mirror load, PMOS output stage
* ------------------------------------------------------------------------------
* The PMOS common-source output reaches from 0.12 V to vdd - 0.2 V, which the
* common-gate gate needs over the DAC window: a follower's Vgs left no room at
* code 63 at ss_hot. in sits on the diode side, so the output stage inverts.
* Its load is mostly a resistor, because a current sink's noise on the gate
* of the common gate reached vt near the input resonance (100 to 200 MHz).
xmbt    btail nbf vss  vss  sky130_fd_pr__nfet_01v8     w=96  l=2              ad=27.8 as=27.8 pd=194  ps=194  $ 12 units, 120 uA tail
xmbin   bdio in   btail vss sky130_fd_pr__nfet_01v8_lvt w=48  l=0.5            ad=13.9 as=13.9 pd=97.2 ps=97.2 $ gm near 1 mS, series noise under 5 nV/rtHz
xmbref  bout vreg btail vss sky130_fd_pr__nfet_01v8_lvt w=48  l=0.5            ad=13.9 as=13.9 pd=97.2 ps=97.2 $ matched to xmbin
xmbld   bdio bdio vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=24  l=0.5            ad=6.96 as=6.96 pd=48.6 ps=48.6 $ mirror diode, 2.5 uA/um
xmblo   bout bdio vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=24  l=0.5            ad=6.96 as=6.96 pd=48.6 ps=48.6 $ mirror output
xmbo    boost bout vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5            ad=46.4 as=46.4 pd=322  ps=322  $ 400 uA near code 32, at the mirror's density there
xrbos   boost vss  vss      sky130_fd_pr__res_high_po_1p41 l=5.3                                               $ 1.5 kOhm load, a quarter of the current noise of a sink
xmbos   boost nbf vss  vss  sky130_fd_pr__nfet_01v8     w=80  l=2              ad=23.2 as=23.2 pd=161  ps=161  $ 10 units, 100 uA keep the stage fast at code 0
xrbz    bout  bz   vss      sky130_fd_pr__res_high_po_0p69 l=1                                                 $ Miller zero; longer lets the input resonance peak
xcbc1   bz    boost         sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5                                         $ 2 pF Miller capacitor in four units, the area of a 31 um square
xcbc2   bz    boost         sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcbc3   bz    boost         sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcbc4   bz    boost         sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* ------------------------------------------------------------------------------
* Timing copy and transimpedance load
* ------------------------------------------------------------------------------
xmtc1   tcd  mg   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.5 nf=2  ad=4.35 as=4.64 pd=34   ps=36.1 $ 1:1 copy of the master, 8 units
xmtc2   tcd  mg   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.5 nf=2  ad=4.35 as=4.64 pd=34   ps=36.1
xmtc3   tcd  mg   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.5 nf=2  ad=4.35 as=4.64 pd=34   ps=36.1
xmtc4   tcd  mg   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.5 nf=2  ad=4.35 as=4.64 pd=34   ps=36.1
xmtc5   tcd  mg   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.5 nf=2  ad=4.35 as=4.64 pd=34   ps=36.1
xmtc6   tcd  mg   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.5 nf=2  ad=4.35 as=4.64 pd=34   ps=36.1
xmtc7   tcd  mg   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.5 nf=2  ad=4.35 as=4.64 pd=34   ps=36.1
xmtc8   tcd  mg   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=30  l=0.5 nf=2  ad=4.35 as=4.64 pd=34   ps=36.1
xmtk    vt   ncas tcd  vss  sky130_fd_pr__nfet_01v8_lvt w=60  l=0.15 nf=4  ad=8.7  as=13.1 pd=64  ps=96  $ cascode, keeps vt swings off the master gate; small, so vt stays fast
xmkb    ncas ncas vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=4              ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode bias, about 1.2 V at 10 uA
xmkp    ncas pb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8   l=2              ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1 unit
xrt     vdd  vt   vss  sky130_fd_pr__res_high_po_0p69 l=4.5                                                  $ 2.6 kOhm, about 26 mV per fired pixel
xmtl    vt   pbf  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=64  l=2   nf=4   ad=9.3  as=11.6 pd=70   ps=82   $ 8 units, fixed share of the load

.ends meltot_input_stage
