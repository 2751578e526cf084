* ==============================================================================
* meltot_dac.spice  Overvoltage trim DAC and booster reference
* ==============================================================================

.subckt meltot_dac vdd vss dac0 dac1 dac2 dac3 dac4 dac5 vreg nb pb

* pb is not used. The unit sources are regular-Vt PMOS with their own diode,
* because the low-Vt device matches about half as well for the same area.

* ------------------------------------------------------------------------------
* Unit bias
* ------------------------------------------------------------------------------
xmbias   pbias     nb        vss     vss  sky130_fd_pr__nfet_01v8     w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 bias unit, 10 uA
xmdio0   pbias     pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ diode of ten DAC units, so a unit carries 1 uA
xmdio1   pbias     pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ diode unit
xmdio2   pbias     pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ diode unit
xmdio3   pbias     pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ diode unit
xmdio4   pbias     pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ diode unit
xmdio5   pbias     pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ diode unit
xmdio6   pbias     pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ diode unit
xmdio7   pbias     pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ diode unit
xmdio8   pbias     pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ diode unit
xmdio9   pbias     pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ diode unit
xcbias   pbias     vdd       sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF against switch kick

* ------------------------------------------------------------------------------
* Unit sources, 2^k instances per bit
* ------------------------------------------------------------------------------
* L=4 for matching (DNL) and W/L=2 for a Vdsat near 0.15 V at code 63.
* bit 0
xmu0_00  src0      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
* bit 1
xmu1_00  src1      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu1_01  src1      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
* bit 2
xmu2_00  src2      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu2_01  src2      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu2_02  src2      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu2_03  src2      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
* bit 3
xmu3_00  src3      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu3_01  src3      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu3_02  src3      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu3_03  src3      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu3_04  src3      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu3_05  src3      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu3_06  src3      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu3_07  src3      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
* bit 4
xmu4_00  src4      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu4_01  src4      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu4_02  src4      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu4_03  src4      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu4_04  src4      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu4_05  src4      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu4_06  src4      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu4_07  src4      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu4_08  src4      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu4_09  src4      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu4_10  src4      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu4_11  src4      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu4_12  src4      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu4_13  src4      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu4_14  src4      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu4_15  src4      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
* bit 5
xmu5_00  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_01  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_02  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_03  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_04  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_05  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_06  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_07  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_08  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_09  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_10  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_11  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_12  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_13  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_14  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_15  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_16  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_17  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_18  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_19  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_20  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_21  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_22  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_23  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_24  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_25  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_26  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_27  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_28  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_29  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_30  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit
xmu5_31  src5      pbias     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 uA unit

* ------------------------------------------------------------------------------
* Steering switches and local drive
* ------------------------------------------------------------------------------
* An off bit is steered into vrep, past the resistor, so the replica carries
* all 63 units at every code and V0 does not move with the code.
* bit 0
xmon0    src0      dac0_inv  vreg    vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 1 uA
xmoff0   src0      dac0_buf  vrep    vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched to xmon
xmin0    dac0_inv  dac0      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter
xmip0    dac0_inv  dac0      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ minimum inverter
xmbn0    dac0_buf  dac0_inv  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter
xmbp0    dac0_buf  dac0_inv  vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ minimum inverter
* bit 1
xmon1    src1      dac1_inv  vreg    vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 2 uA
xmoff1   src1      dac1_buf  vrep    vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched to xmon
xmin1    dac1_inv  dac1      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter
xmip1    dac1_inv  dac1      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ minimum inverter
xmbn1    dac1_buf  dac1_inv  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter
xmbp1    dac1_buf  dac1_inv  vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ minimum inverter
* bit 2
xmon2    src2      dac2_inv  vreg    vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 4 uA
xmoff2   src2      dac2_buf  vrep    vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched to xmon
xmin2    dac2_inv  dac2      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter
xmip2    dac2_inv  dac2      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ minimum inverter
xmbn2    dac2_buf  dac2_inv  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter
xmbp2    dac2_buf  dac2_inv  vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ minimum inverter
* bit 3
xmon3    src3      dac3_inv  vreg    vdd  sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 8 uA, scaled to keep the drop small
xmoff3   src3      dac3_buf  vrep    vdd  sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matched to xmon
xmin3    dac3_inv  dac3      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter
xmip3    dac3_inv  dac3      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ minimum inverter
xmbn3    dac3_buf  dac3_inv  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter
xmbp3    dac3_buf  dac3_inv  vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ minimum inverter
* bit 4
xmon4    src4      dac4_inv  vreg    vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 16 uA, scaled to keep the drop small
xmoff4   src4      dac4_buf  vrep    vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched to xmon
xmin4    dac4_inv  dac4      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter
xmip4    dac4_inv  dac4      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ minimum inverter
xmbn4    dac4_buf  dac4_inv  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter
xmbp4    dac4_buf  dac4_inv  vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ minimum inverter
* bit 5
xmon5    src5      dac5_inv  vreg    vdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 32 uA, scaled to keep the drop small
xmoff5   src5      dac5_buf  vrep    vdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ matched to xmon
xmin5    dac5_inv  dac5      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter
xmip5    dac5_inv  dac5      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ minimum inverter
xmbn5    dac5_buf  dac5_inv  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter
xmbp5    dac5_buf  dac5_inv  vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ minimum inverter

* ------------------------------------------------------------------------------
* Code resistor, margin and mirror-master replica
* ------------------------------------------------------------------------------
xrdac    vreg      vrep      vss     sky130_fd_pr__res_high_po_2p85 l=80   $ 9.3 kOhm, LSB 9.4 mV on in
xrmargin vrep      vmrep     vss     sky130_fd_pr__res_high_po_1p41 l=7.9  $ 2.1 kOhm, 0.13 V across the common gate at code 0
xmrep    vmrep     vmrep     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=25.2  l=0.5  ad=7.308  as=7.308  pd=50.98  ps=50.98  $ mirror master at 63 uA, its density

* ------------------------------------------------------------------------------
* Reference filter
* ------------------------------------------------------------------------------
xcfilt   vreg      vss       sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, pole near 1.2 MHz

.ends meltot_dac
