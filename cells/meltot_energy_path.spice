* ==============================================================================
* meltot_energy_path.spice  Linearized ToT copy, integrator, clamp and holder
* ==============================================================================

.subckt meltot_energy_path vdd vss mg range vth_e e_out vint dsense dref nb pb ncg gcas

* ------------------------------------------------------------------------------
* Local bias
* ------------------------------------------------------------------------------
xmpwn    pw     nb     vss    vss  sky130_fd_pr__nfet_01v8        w=0.8    l=2           ad=0.232  as=0.232  pd=2.18    ps=2.18    $ 1 uA
xmpwd    pw     pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=20     l=1           ad=5.8    as=5.8    pd=40.58   ps=40.58   $ 50 nA per square, weak inversion sources
xmpcn    pc     nb     vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=2           ad=0.122  as=0.122  pd=1.42    ps=1.42    $ 0.5 uA
xmpcd    pc     pc     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=2      l=2           ad=0.58   as=0.58   pd=4.58    ps=4.58    $ cascode gate, 0.15 V across the main devices
xmp2n    pc2    nb     vss    vss  sky130_fd_pr__nfet_01v8        w=0.8    l=2           ad=0.232  as=0.232  pd=2.18    ps=2.18    $ 1 uA
xmp2d    pc2    pc2    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1      l=4           ad=0.29   as=0.29   pd=2.58    ps=2.58    $ cascode gate for the clamp amplifier
* The nulling cascode has its own gate line. On pc2 the clamp amplifier's
* cascodes moved it by 3 mV as vint neared the baseline, which stepped the
* nulling current by some 100 nA.
xmpnn    pcn    nb     vss    vss  sky130_fd_pr__nfet_01v8        w=0.8    l=2           ad=0.232  as=0.232  pd=2.18    ps=2.18    $ 1 uA
xmpnd    pcn    pcn    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=0.42   l=4           ad=0.122  as=0.122  pd=1.42    ps=1.42    $ nulling cascode gate, about 0.55 V across xmnm
xcpn     pcn    vdd                sky130_fd_pr__cap_mim_m3_1     w=10     l=10                                                    $ 0.2 pF
xmkbp    vkb    pb     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=2      l=4           ad=0.58   as=0.58   pd=4.58    ps=4.58    $ 1.25 uA
xmkbn    vkb    vkb    vss    vss  sky130_fd_pr__nfet_01v8        w=0.5    l=12          ad=0.145  as=0.145  pd=1.58    ps=1.58    $ copy drains near 0.48 V

* ------------------------------------------------------------------------------
* Range select
* ------------------------------------------------------------------------------
xmrip    rangeb range  vdd    vdd  sky130_fd_pr__pfet_01v8        w=1      l=0.15        ad=0.29   as=0.29   pd=2.58    ps=2.58    $ minimum inverter
xmrin    rangeb range  vss    vss  sky130_fd_pr__nfet_01v8        w=0.5    l=0.15        ad=0.145  as=0.145  pd=1.58    ps=1.58    $ minimum inverter

* cascode gates
* Low-Vt pass devices: vkb sits near 1 V, where regular-Vt devices are both
* off at ss_cold and 1.62 V.
xmkln    gkl    rangeb vkb    vss  sky130_fd_pr__nfet_01v8_lvt    w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum switches, gates only
xmklp    gkl    range  vkb    vdd  sky130_fd_pr__pfet_01v8_lvt    w=0.42   l=0.35        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ L=0.35, the shortest low-Vt PMOS
xmklo    gkl    range  vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42
xmkhn    gkh    range  vkb    vss  sky130_fd_pr__nfet_01v8_lvt    w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42
xmkhp    gkh    rangeb vkb    vdd  sky130_fd_pr__pfet_01v8_lvt    w=0.42   l=0.35        ad=0.122  as=0.122  pd=1.42    ps=1.42
xmkho    gkh    rangeb vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42

* ------------------------------------------------------------------------------
* Energy copies
* ------------------------------------------------------------------------------
* The unused copy is parked by grounding its cascode gate, so its drain
* falls and it draws no current.
xmcl     dlow   mg     vss    vss  sky130_fd_pr__nfet_01v8_lvt    w=30     l=0.5   nf=8  ad=4.35   as=5.438  pd=32.32   ps=40.4    $ 1/8 of the master, 64 uA idle
xmch     dhigh  mg     vss    vss  sky130_fd_pr__nfet_01v8_lvt    w=3.75   l=0.5         ad=1.087  as=1.087  pd=8.08    ps=8.08    $ 1/64 of the master, one finger of xmcl
xmkl     nsum   gkl    dlow   vss  sky130_fd_pr__nfet_01v8_lvt    w=60     l=0.15  nf=8  ad=8.7    as=10.875 pd=62.32   ps=77.9    $ wide, small Vgs step on a 200 uA peak
xmkh     nsum   gkh    dhigh  vss  sky130_fd_pr__nfet_01v8_lvt    w=7.5    l=0.15        ad=2.175  as=2.175  pd=15.58   ps=15.58   $ same density as xmkl

* ------------------------------------------------------------------------------
* Nulling source
* ------------------------------------------------------------------------------
xmvi     nmd    hold   vsrc   vss  sky130_fd_pr__nfet_01v8_lvt    w=4      l=1           ad=1.16   as=1.16   pd=8.58    ps=8.58    $ holder transconductor
xrd      vsrc   vss    vss         sky130_fd_pr__res_high_po_0p35 l=60                                                             $ 60 kOhm, sets about 125 uS for the loop
xmnd     nmd    nmd    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=16     l=1           ad=4.64   as=4.64   pd=32.58   ps=32.58   $ mirror diode
xmnm     nns    nmd    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=128    l=1     nf=8  ad=18.56  as=23.2   pd=130.32  ps=162.9   $ 1:8
xmnc     nsum   pcn    nns    vdd  sky130_fd_pr__pfet_01v8_lvt    w=40     l=0.5   nf=4  ad=5.8    as=8.7    pd=41.16   ps=61.74   $ cascode, keeps nsum impedance high

* ------------------------------------------------------------------------------
* Regulated cascode into vint
* ------------------------------------------------------------------------------
* The amplifier output ncg and the cascode gate gcas are separate ports,
* joined in the top cell, so a bench can break the loop there.
xmcas    vint   gcas   nsum   vss  sky130_fd_pr__nfet_01v8_lvt    w=20     l=0.5   nf=2  ad=2.9    as=5.8    pd=20.58   ps=41.16   $ weak inversion at the standing current
xmra     ncg    nsum   vss    vss  sky130_fd_pr__nfet_01v8_lvt    w=2      l=2           ad=0.58   as=0.58   pd=4.58    ps=4.58    $ holds nsum near 0.6 V
xmral    ncg    pb     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=2      l=2           ad=0.58   as=0.58   pd=4.58    ps=4.58    $ 2.5 uA
xcra     ncg    vss                sky130_fd_pr__cap_mim_m3_1     w=10     l=10                                                    $ 0.2 pF, dominant pole of the cascode loop

* When the nulling source exceeds the copy, xmcas turns off, ncg falls and
* the excess leaves nsum through xmxs into the sense units, where the holder
* sees it as clamp current. xmxs is gated by ncg, not by nsum, because at
* 1.62 V and -20 C nsum cannot rise far enough above csns to open a diode.
* Its size limits the excess to a few uA, so hold does not arrive before the
* copy has settled after power-up.
xmxs     csns   ncg    nsum   nsum sky130_fd_pr__pfet_01v8_lvt    w=0.42   l=1           ad=0.122  as=0.122  pd=1.42    ps=1.42    $ own well on nsum, off by Vgs of xmcas

* ------------------------------------------------------------------------------
* Return current and standing current
* ------------------------------------------------------------------------------
* Matched units are single-finger devices because the ff models skew
* multi-finger devices by up to 10 % in weak inversion.
xmret0   rsrc   pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58    $ eight units, I = 0.17 uA
xmret1   rsrc   pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58
xmret2   rsrc   pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58
xmret3   rsrc   pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58
xmret4   rsrc   pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58
xmret5   rsrc   pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58
xmret6   rsrc   pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58
xmret7   rsrc   pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58
xmretc   vint   pc     rsrc   vdd  sky130_fd_pr__pfet_01v8_lvt    w=12     l=1     nf=8  ad=1.74   as=2.175  pd=14.32   ps=17.9    $ cascode, same density as the units
xmip     psrc   pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=80     l=2     nf=8  ad=11.6   as=14.5   pd=82.32   ps=102.9   $ 1.2 uA through the cascode
xmipc    vint   pc     psrc   vdd  sky130_fd_pr__pfet_01v8_lvt    w=160    l=4     nf=8  ad=23.2   as=29     pd=162.32  ps=202.9   $ L=4, under 15 nS at vint

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------
xcint    vint   vdd                sky130_fd_pr__cap_mim_m3_1     w=35.2   l=35.2                                                  $ 2.5 pF

* ------------------------------------------------------------------------------
* Clamp amplifier
* ------------------------------------------------------------------------------
xmot     otail  nb     vss    vss  sky130_fd_pr__nfet_01v8        w=8      l=2           ad=2.32   as=2.32   pd=16.58   ps=16.58   $ 1 unit, 10 uA
xmoa     oa     vth_e  otail  vss  sky130_fd_pr__nfet_01v8_lvt    w=10     l=1           ad=2.9    as=2.9    pd=20.58   ps=20.58   $ input pair, near weak inversion
xmob     ob     vint   otail  vss  sky130_fd_pr__nfet_01v8_lvt    w=10     l=1           ad=2.9    as=2.9    pd=20.58   ps=20.58
xmopa    oax    oa     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=16     l=2           ad=4.64   as=4.64   pd=32.58   ps=32.58   $ mirrors, L=2 for gain
xmopb    obx    ob     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=16     l=2           ad=4.64   as=4.64   pd=32.58   ps=32.58
xmoma    omx    oa     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=16     l=2           ad=4.64   as=4.64   pd=32.58   ps=32.58
xmomb    osx    ob     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=16     l=2           ad=4.64   as=4.64   pd=32.58   ps=32.58
xmcpa    oa     pc2    oax    vdd  sky130_fd_pr__pfet_01v8_lvt    w=16     l=0.5         ad=4.64   as=4.64   pd=32.58   ps=32.58   $ cascodes match the mirror drains
xmcpb    ob     pc2    obx    vdd  sky130_fd_pr__pfet_01v8_lvt    w=16     l=0.5         ad=4.64   as=4.64   pd=32.58   ps=32.58
xmcma    om     pc2    omx    vdd  sky130_fd_pr__pfet_01v8_lvt    w=16     l=0.5         ad=4.64   as=4.64   pd=32.58   ps=32.58
xmcmb    dsense pc2    osx    vdd  sky130_fd_pr__pfet_01v8_lvt    w=16     l=0.5         ad=4.64   as=4.64   pd=32.58   ps=32.58
xmond    om     om     vss    vss  sky130_fd_pr__nfet_01v8        w=4      l=4           ad=1.16   as=1.16   pd=8.58    ps=8.58    $ L=4 for gain and low offset
xmono    dsense om     vss    vss  sky130_fd_pr__nfet_01v8        w=4      l=4           ad=1.16   as=1.16   pd=8.58    ps=8.58

* loop zero
xrz      dsense rz     vss         sky130_fd_pr__res_high_po_0p35 l=300                                                            $ 300 kOhm
xccz     cz     vss                sky130_fd_pr__cap_mim_m3_1     w=20     l=20                                                    $ 0.8 pF

* The zero capacitor is let go while e_out is high, so it keeps its idle
* level through a pulse and the clamp takes over again within a few mV at the
* end. A follower that held it up instead needed more headroom than 1.62 V
* leaves at ss_cold.
xmzn     rz     eoutb  cz     vss  sky130_fd_pr__nfet_01v8_lvt    w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum transmission gate, low-Vt for levels near 1.2 V
xmzp     rz     e_out  cz     vdd  sky130_fd_pr__pfet_01v8_lvt    w=0.42   l=0.35        ad=0.122  as=0.122  pd=1.42    ps=1.42

* ------------------------------------------------------------------------------
* Clamp and sense units
* ------------------------------------------------------------------------------
* xrs degenerates the clamp, so its transconductance and the loop gain rise
* only about four times when the clamp carries I plus the standing current.
xmclamp  vint   dsense cls    vss  sky130_fd_pr__nfet_01v8        w=4      l=1     nf=8  ad=0.58   as=0.725  pd=6.32    ps=7.9     $ carries I at idle
xrs      cls    csns   vss         sky130_fd_pr__res_high_po_0p35 l=100                                                            $ 100 kOhm
xmsd0    csns   csns   vss    vss  sky130_fd_pr__nfet_01v8        w=1      l=2           ad=0.29   as=0.29   pd=2.58    ps=2.58    $ eight sense units
xmsd1    csns   csns   vss    vss  sky130_fd_pr__nfet_01v8        w=1      l=2           ad=0.29   as=0.29   pd=2.58    ps=2.58
xmsd2    csns   csns   vss    vss  sky130_fd_pr__nfet_01v8        w=1      l=2           ad=0.29   as=0.29   pd=2.58    ps=2.58
xmsd3    csns   csns   vss    vss  sky130_fd_pr__nfet_01v8        w=1      l=2           ad=0.29   as=0.29   pd=2.58    ps=2.58
xmsd4    csns   csns   vss    vss  sky130_fd_pr__nfet_01v8        w=1      l=2           ad=0.29   as=0.29   pd=2.58    ps=2.58
xmsd5    csns   csns   vss    vss  sky130_fd_pr__nfet_01v8        w=1      l=2           ad=0.29   as=0.29   pd=2.58    ps=2.58
xmsd6    csns   csns   vss    vss  sky130_fd_pr__nfet_01v8        w=1      l=2           ad=0.29   as=0.29   pd=2.58    ps=2.58
xmsd7    csns   csns   vss    vss  sky130_fd_pr__nfet_01v8        w=1      l=2           ad=0.29   as=0.29   pd=2.58    ps=2.58
xmss     snsd   csns   vss    vss  sky130_fd_pr__nfet_01v8        w=1      l=2           ad=0.29   as=0.29   pd=2.58    ps=2.58    $ ninth unit, I/8 into the holder

* xmssc shuts the sense path when the clamp releases, so the slow decay of
* csns during a pulse does not discharge hold.
xmssc    hold   dsense snsd   vss  sky130_fd_pr__nfet_01v8        w=0.5    l=1           ad=0.145  as=0.145  pd=1.58    ps=1.58    $ 1/8 of xmclamp, sense drain near csns

* ------------------------------------------------------------------------------
* Decision reference
* ------------------------------------------------------------------------------
xmdr     drsrc  pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=6      l=4     nf=4  ad=0.87   as=1.305  pd=7.16    ps=10.74   $ four units, I/2
xmdrc    dref   pc     drsrc  vdd  sky130_fd_pr__pfet_01v8_lvt    w=6      l=1     nf=4  ad=0.87   as=1.305  pd=7.16    ps=10.74   $ cascode
xmrc     dref   dref   drx    vss  sky130_fd_pr__nfet_01v8        w=4      l=1     nf=8  ad=0.58   as=0.725  pd=6.32    ps=7.9     $ replica of xmclamp
xrs2     drx    drs    vss         sky130_fd_pr__res_high_po_0p35 l=200                                                            $ twice xrs at half the current
xmrd     drs    drs    vss    vss  sky130_fd_pr__nfet_01v8        w=8      l=2     nf=8  ad=1.16   as=1.45   pd=10.32   ps=12.9    $ replica of the sense units

* ------------------------------------------------------------------------------
* Baseline holder
* ------------------------------------------------------------------------------
* hold starts at vdd, where the nulling source is strongest, so the loop
* settles from the side on which it cannot latch.
xch      hold   vdd                sky130_fd_pr__cap_mim_m3_1     w=90     l=90                                                    $ 16 pF, about 1.4 us

* The reference and the sense are both switched by how far the clamp is
* released, read from dsense without hysteresis, so e_out takes no part in
* the holder and the DC solvers meet no comparator inside its loop. The
* reference is steered ahead of its cascode, so switching it draws no
* charge from hold.
xmrs1    rsr    dsense vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=1           ad=0.122  as=0.122  pd=1.42    ps=1.42    $ pulls rsr low once dsense is above about 0.6 V; small, light load on dsense
xmrs2    rsr    pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58    $ one return unit as load
xmrs3    rsp    rsr    vdd    vdd  sky130_fd_pr__pfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum inverters
xmrs4    rsp    rsr    vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42
xmrs5    rsn    rsp    vdd    vdd  sky130_fd_pr__pfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42
xmrs6    rsn    rsp    vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42
xmhr     hrs    pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58    $ one return unit, I/8
xmhg     hrc    rsn    hrs    vdd  sky130_fd_pr__pfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum steering pair
xmhd     vss    rsp    hrs    vdd  sky130_fd_pr__pfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42
xmhrc    hold   pc     hrc    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=1           ad=0.435  as=0.435  pd=3.58    ps=3.58    $ same density as xmretc

* A trickle of 10 to 50 pA, split from one return unit, keeps raising hold
* while the clamp is released, so no state with e_out high is an
* equilibrium. It shortens the largest ToT by under 1 %.
xmtu     trs    pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58    $ one return unit, split about 1:760
xmts     hold   pc     trs    vdd  sky130_fd_pr__pfet_01v8_lvt    w=0.42   l=8           ad=0.122  as=0.122  pd=1.42    ps=1.42
xmtw     vss    pc     trs    vdd  sky130_fd_pr__pfet_01v8_lvt    w=40     l=1           ad=11.6   as=11.6   pd=80.58   ps=80.58

* e_out inverse for the zero switch
xmeip    eoutb  e_out  vdd    vdd  sky130_fd_pr__pfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum inverter, light load on e_out
xmein    eoutb  e_out  vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42

* ------------------------------------------------------------------------------
* Watchdog
* ------------------------------------------------------------------------------
* A fast rise of the copy current by more than I/2 releases the clamp, and
* the trickle alone would take milliseconds to recover. After about 37 us
* with the clamp released (tt and ss_cold), wd has risen far enough that
* xmwk, gated by wd itself, lets the second reference unit raise hold at
* I/8. At DC the watchdog has always fired, so a released clamp meets the
* full reference there.
xmwc     wd     pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58    $ one return unit, 21 nA
xcwd     wd     vss                sky130_fd_pr__cap_mim_m3_1     w=20     l=20                                                    $ 0.8 pF
xmwr     wd     dsense vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ reset while the clamp holds
xmwn     wdb    wd     vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=1           ad=0.122  as=0.122  pd=1.42    ps=1.42    $ threshold near 0.55 V
xmwp     wdb    pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58    $ 21 nA pull-up
xmwu     wus    pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58    $ one return unit, I/8
xmwh     wuc    wdb    wus    vdd  sky130_fd_pr__pfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ steered like the reference
xmwk     vss    wd     wus    vdd  sky130_fd_pr__pfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42
xmwhc    hold   pc     wuc    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=1           ad=0.435  as=0.435  pd=3.58    ps=3.58

* ------------------------------------------------------------------------------
* Power-up gear
* ------------------------------------------------------------------------------
* For the first 30 to 60 us after power-up the gear raises the holder's sense
* and its reference eightfold, so the last per cent of the approach, and the
* tracking of the copy current while the input stage settles, run about eight
* times faster. The clamp current at equilibrium stays I. The gear's sense and
* reference meet at gsum and reach hold through xmssc alone, so a pulse cuts
* them at the same instant as the main sense, and a pulse in the gear gives the
* ToT of the settled channel. The timer runs only after power-up. At DC it has
* expired, the gear's sense units are off and its reference units flow into
* the diode xmge, so the holder is as without the gear.

* timer
xmgt     timer  pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58    $ one return unit
xcgt     timer  vss                sky130_fd_pr__cap_mim_m3_1     w=26     l=26                                                    $ 1.35 pF
xmgtn    tinv   timer  vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=4           ad=0.122  as=0.122  pd=1.42    ps=1.42    $ threshold near vdd/2, so the timer runs longest at 1.98 V, where the unit is strongest
xmgtp    tinv   timer  vdd    vdd  sky130_fd_pr__pfet_01v8        w=0.42   l=4           ad=0.122  as=0.122  pd=1.42    ps=1.42    $ L=4, little current while the timer crosses
xmgbp    gearb  tinv   vdd    vdd  sky130_fd_pr__pfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum inverters sharpen the edge
xmgbn    gearb  tinv   vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42
xmgap    gear   gearb  vdd    vdd  sky130_fd_pr__pfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42
xmgan    gear   gearb  vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42

* gates of the gear units
* The gates leave csns when the gear ends, so the clamp sees csns as without
* the gear. gearo rises through one return unit, some 100 ns after gear falls,
* because a pull-down that overlapped the switch shorted csns and released the
* clamp.
xmgos    gos    pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58    $ one return unit, slow rise
xmgop    gearo  gear   gos    vdd  sky130_fd_pr__pfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42
xmgon    gearo  gear   vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42
xmgga    ggate  gear   csns   vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum switch, ties the units' gates to csns while the gear runs
xmggb    ggate  gearo  vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ pulls the units' gates low once gearo is up

* release detector
* The gear reference has a detector of its own, because a second load on rsn
* and rsp slowed the main steering and moved the settled ToT.
xmgf     gfree  dsense gfs    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ high once dsense is under about 0.5 V
xmgfe    gfs    gear   vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ detector live only while the gear runs
xmgfp    gfree  pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58    $ one return unit as load
xmgfg    gfree  gear   vdd    vdd  sky130_fd_pr__pfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ gfree high at once when the gear ends, ahead of the resets on gearo
xmghp    ghold  gfree  vdd    vdd  sky130_fd_pr__pfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42
xmghn    ghold  gfree  vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42

* sense units
xmgl0    glin   ggate  gsrc   vss  sky130_fd_pr__nfet_01v8        w=1      l=2           ad=0.29   as=0.29   pd=2.58    ps=2.58    $ seven sense units
xmgl1    glin   ggate  gsrc   vss  sky130_fd_pr__nfet_01v8        w=1      l=2           ad=0.29   as=0.29   pd=2.58    ps=2.58
xmgl2    glin   ggate  gsrc   vss  sky130_fd_pr__nfet_01v8        w=1      l=2           ad=0.29   as=0.29   pd=2.58    ps=2.58
xmgl3    glin   ggate  gsrc   vss  sky130_fd_pr__nfet_01v8        w=1      l=2           ad=0.29   as=0.29   pd=2.58    ps=2.58
xmgl4    glin   ggate  gsrc   vss  sky130_fd_pr__nfet_01v8        w=1      l=2           ad=0.29   as=0.29   pd=2.58    ps=2.58
xmgl5    glin   ggate  gsrc   vss  sky130_fd_pr__nfet_01v8        w=1      l=2           ad=0.29   as=0.29   pd=2.58    ps=2.58
xmgl6    glin   ggate  gsrc   vss  sky130_fd_pr__nfet_01v8        w=1      l=2           ad=0.29   as=0.29   pd=2.58    ps=2.58
xmgq     gsrc   ghold  vss    vss  sky130_fd_pr__nfet_01v8        w=2      l=0.15        ad=0.58   as=0.58   pd=4.58    ps=4.58    $ stops the units at their sources, so glin keeps its level through a pulse
xmgk     gsum   glinen glin   vss  sky130_fd_pr__nfet_01v8        w=1      l=0.15        ad=0.29   as=0.29   pd=2.58    ps=2.58    $ only while xmcas conducts
xmgs     snsd   ghold  gsum   vss  sky130_fd_pr__nfet_01v8        w=0.84   l=0.15        ad=0.244  as=0.244  pd=2.26    ps=2.26    $ gsum floats through a pulse, so snsd recovers as without the gear
xmgsd    snsd   gfree  snsd   vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ half-size dummy on the opposite edge takes back the charge that xmgs leaves on snsd
xmgz     gsum   gearo  vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ gsum, gsrc and gslu held low once the gear has ended
xmgzs    gsrc   gearo  vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum pull-down

* reference units
xmgr0    gref   pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58    $ seven return units
xmgr1    gref   pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58
xmgr2    gref   pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58
xmgr3    gref   pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58
xmgr4    gref   pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58
xmgr5    gref   pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58
xmgr6    gref   pw     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=4           ad=0.435  as=0.435  pd=3.58    ps=3.58
xmgc0    grefc  pc     gref   vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=1           ad=0.435  as=0.435  pd=3.58    ps=3.58    $ cascodes like xmhrc, one per unit
xmgc1    grefc  pc     gref   vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=1           ad=0.435  as=0.435  pd=3.58    ps=3.58
xmgc2    grefc  pc     gref   vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=1           ad=0.435  as=0.435  pd=3.58    ps=3.58
xmgc3    grefc  pc     gref   vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=1           ad=0.435  as=0.435  pd=3.58    ps=3.58
xmgc4    grefc  pc     gref   vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=1           ad=0.435  as=0.435  pd=3.58    ps=3.58
xmgc5    grefc  pc     gref   vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=1           ad=0.435  as=0.435  pd=3.58    ps=3.58
xmgc6    grefc  pc     gref   vdd  sky130_fd_pr__pfet_01v8_lvt    w=1.5    l=1           ad=0.435  as=0.435  pd=3.58    ps=3.58
xmgh     gsum   gfree  grefc  vdd  sky130_fd_pr__pfet_01v8_lvt    w=0.42   l=0.35        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ steered behind the cascodes, where grefc swings little
xmgd     gdump  ghold  grefc  vdd  sky130_fd_pr__pfet_01v8_lvt    w=0.42   l=0.35        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ same as xmgh, takes the reference while the clamp is released and after the gear
xmge     gdump  gdump  vss    vss  sky130_fd_pr__nfet_01v8        w=7      l=2           ad=2.03   as=2.03   pd=14.58   ps=14.58   $ seven sense units' width, so gdump sits near gsum and grefc barely moves when the units are steered

* slew aid
* While xmcas is off the sense carries the excess, and eight times the excess
* brought hold to its end point before the copy had settled, which released
* the clamp. gslew is high while ncg is low, and the approach then gets a fixed
* 1 uA beside the normal sense, which speeds the ss corners most. The sense
* units wait for glinen, so ncg carries a single minimum gate of the gear.
xmgwn    gslew  ncg    vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.5         ad=0.122  as=0.122  pd=1.42    ps=1.42    $ the one gear gate on ncg, low once ncg is above about 0.5 V
xmgwo    gslew  gearb  vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ gslew low once the gear has ended
xmgwp    gws    vss    vdd    vdd  sky130_fd_pr__pfet_01v8        w=0.42   l=8           ad=0.122  as=0.122  pd=1.42    ps=1.42    $ about 1 uA, valid as soon as vdd rises, so the units wait for ncg
xmgwe    gslew  gearb  gws    vdd  sky130_fd_pr__pfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum switch, aid off once the gear has ended
xmgip    glinen gslew  vdd    vdd  sky130_fd_pr__pfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42
xmgin    glinen gslew  vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42
xmgu0    gslu   ggate  glim   vss  sky130_fd_pr__nfet_01v8        w=1      l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58    $ unmatched, only the limit counts
xmgu1    gslu   ggate  glim   vss  sky130_fd_pr__nfet_01v8        w=1      l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
xmgu2    gslu   ggate  glim   vss  sky130_fd_pr__nfet_01v8        w=1      l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
xmgu3    gslu   ggate  glim   vss  sky130_fd_pr__nfet_01v8        w=1      l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
xmgm     glim   nb     vss    vss  sky130_fd_pr__nfet_01v8        w=0.8    l=2           ad=0.232  as=0.232  pd=2.18    ps=2.18    $ 1 uA limit
xmgx     gsum   gslew  gslu   vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ into gsum, so xmssc and xmgs cut it too, and no gear device sinks hold directly
xmgzu    gslu   gearo  vss    vss  sky130_fd_pr__nfet_01v8        w=0.42   l=0.15        ad=0.122  as=0.122  pd=1.42    ps=1.42    $ minimum pull-down

.ends meltot_energy_path
