==================================
meltot design notes
==================================

Each note records a design failure met while building the channel, with its
cause and its fix. Every figure is simulated with ngspice on the sky130A
models, on the design as it stood when the note was written: block decks run
while designing (at tt, 1.8 V and 27 C, unless the note names a corner), or
the project's benches run by ``signoff sim`` or ``signoff run`` where the note
names a bench. Figures are from the schematic, except where a note says that
they come from the extracted layout (sections 3.23, 4.7, 5, 6 and 7, and the
README's results).

1 Input stage
=============

1.1 Regulated-cascode loop with too little compensation
-------------------------------------------------------

The booster's first dominant-pole capacitor (0.2 pF) put the loop's unity
gain at 70 MHz, with 19 degrees of margin against a plain 30 pF at ``in``.
The cause is the pole of ``in`` itself, near 26 MHz, which sits below the
unity gain. The capacitor was raised to 1 pF, which gives 72 degrees at
32 to 36 MHz over codes 0, 32 and 63 with the SiPM network attached (its idle
pixels present some 8 pF instead of 30 pF above about 11 MHz).

1.2 One pixel gave 17 mV at the timing node
-------------------------------------------

The plan counted on 24 uA of peak current and 40 mV at ``vt`` for one pixel.
The first cut gave 17 mV with a 1.75 kOhm load. The fast part of the pixel
current divides between the SiPM's 8 pF and the common gate's 200 Ohm, so it
reaches the mirror with a 1.6 ns time constant and about half its height. The
load was raised to 2.6 kOhm (26 mV a pixel), and the cascode on the timing
copy was made four times smaller so that the node stays fast. The slope at
the 80 fC level is near 19 mV/ns, so the jitter estimate lies near 80 to
90 ps on the schematic, not the 50 ps of the plan.

1.3 Bias rail noise through the 60:1 bias source
------------------------------------------------

The noise of the 10 uA reference diodes reached ``in`` through the 600 uA bias
source, 60 times the unit, and added about 0.5 mV rms at ``vt``. RC filters of
100 kOhm and 1.8 pF (pole near 1 kHz) now feed the input stage's large
sources from the bias rails.

1.4 Idle timing level followed the supply
-----------------------------------------

With the transimpedance resistor returned to vdd, idle ``vt`` moved 317 mV
from 1.62 to 1.98 V, 80 mV from -20 to 85 C and 32 mV over the DAC span,
against a threshold 13 mV below idle. See section 2 of the design review
(case C1) for the status of this finding.

1.5 Compensation traded against jitter
--------------------------------------

A 0.6 pF booster capacitor lowered the input impedance at 10 MHz from 45 to
31 Ohm at tt, with 63 degrees of margin, but raised the noise at ``vt`` so that
the jitter estimate went from 94 to 105 ps. The 1 pF capacitor was kept, so
both rows hold at tt with a small margin. A larger common-gate current is the
way to improve both, and is left for the next work.

1.6 Idle holder of vt out of range at 1.62 V
--------------------------------------------

The first holder trimmed 128 um of PMOS behind 1.5 kOhm, beside a fixed
share of 12 units. At the ss corners and 1.62 V its range ended before the
load current that code 0 needs, so idle ``vt`` fell 25 mV below the
reference and the spread over code, supply and temperature reached 98 mV. The
fixed share is now 8 units and the trimmed device 192 um at L = 0.5 um
behind 1.1 kOhm, which gives 40 to 500 uA over the corners and a spread of
8 mV at most. The short length keeps the extra capacitance on ``vt`` small;
at L = 1 um the jitter estimate rose to 100 ps.

1.7 Operating point in the holder's latched state
-------------------------------------------------

At ss_cold the operating point of the whole channel converges only through
ngspice's transient fallback, and lands in the state with ``e_out`` high,
which is also a DC solution because the baseline holder is held while
``e_out`` is high. Transient benches therefore start from a 1 us power-up
ramp and fire after 30 us, as the channel does in use.

1.8 Idle holder of vt too slow after power-up
---------------------------------------------

The holder's integrator starts at 0 V, so ``vt`` starts high and ``t_out``
low, and an 80 nA amplifier then slewed the 2 pF at 40 mV/us. At ff_hot
``vt`` was still falling 32 us after power-up, by 13 mV over the next 3 us,
which let a quarter pixel fire ``t_out``. The amplifier now runs at about
250 nA, and its reference takes its current from the filtered PMOS rail.

1.9 Noise at the timing node at the hot corners
------------------------------------------------

The first cut missed jitter_160fc at ss_hot (111 ps) and ff_hot (118 ps).
The table gives each device's share of the rms noise at ``vt`` over 10 kHz
to 10 GHz, from ``noise v(xchan.vt) inoise dec 10 10k 10G 1`` on the jitter
bench's own deck (the per-device totals of the ``noise2`` plot), schematic,
code 32, before and after the changes of notes 1.10 to 1.14. Devices under
2 % are left out.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Device
     - First cut ss_hot
     - First cut ff_hot
     - Now ss_hot
     - Now ff_hot
   * - timing copy ``xmtc``
     - 0.75 mV
     - 0.75 mV
     - 0.76 mV
     - 0.75 mV
   * - mirror master ``xmmst``
     - 0.67 mV
     - 0.66 mV
     - 0.67 mV
     - 0.65 mV
   * - booster pair ``xmbin``, ``xmbref``
     - 0.64 mV
     - 0.69 mV
     - 0.92 mV
     - 0.73 mV
   * - follower ``xmbf`` and its sink ``xmbfs``
     - 0.62 mV
     - 0.59 mV
     -
     -
   * - output stage ``xmbo`` and its sink ``xmbos``
     -
     -
     - 0.64 mV
     - 0.55 mV
   * - booster mirror load ``xmbld``, ``xmblo``
     - 0.33 mV
     - 0.35 mV
     - 0.48 mV
     - 0.37 mV
   * - common gate ``xmcg``
     - 0.30 mV
     - 0.30 mV
     - 0.31 mV
     - 0.31 mV
   * - total
     - 1.53 mV
     - 1.54 mV
     - 1.87 mV
     - 1.66 mV

The mirror (master and timing copy) and the booster share the noise about
equally, and the common gate's own channel noise is small. The noise hardly
changed, but the slope at the 80 fC level doubled (13.9 to 27.3 mV/ns at
ss_hot, 13.1 to 25.3 mV/ns at ff_hot, jitter bench), because the input now
stays low in impedance up to the SiPM's fast charge: 95 to 115 Ohm at
100 MHz against 208 Ohm before (block deck of the input stage, DAC and
timing discriminator, ss_hot, code 32).

1.10 Slope held by the common gate's 1/gm
-----------------------------------------

Above the booster's unity gain (35 MHz in the first cut) the input is the
common gate's 1/gm, about 200 Ohm, and one pixel's fast charge rises on the
SiPM's 8 pF with a time constant near 1.6 ns. The common gate was moved into
moderate inversion (W = 480 um, L = 0.35 um, 1.25 uA/um at the same 600 uA),
which raised its gm from 4.7 to 6.3 mS at ss_hot, and the booster was made
three times stronger (120 uA tail, W = 48 um pair). On a block deck at
ss_hot, code 32, jitter went from 116 ps to 93 ps with the wider common gate
and to 80 ps with the stronger booster.

1.11 Follower closed the top of the input window
------------------------------------------------

With the wider common gate, ``in`` = 1.43 V at code 63 at ss_hot needed the
common-gate gate at 1.03 V, and the NMOS follower (Vgs 0.69 V with body
effect) needed its gate at 1.72 V, above the supply. The booster railed, the
loop opened and the input impedance reached 110 Ohm (block deck, ss_hot,
code 63). The follower was replaced by a PMOS common-source output stage with
Miller compensation, whose output reaches from 0.12 V to vdd - 0.2 V. ``in``
now sits on the diode side of the first stage, because the output stage
inverts.

1.12 Code-0 level below the mirror
----------------------------------

The code-0 level came from a replica of the common gate's source-gate
voltage plus a 0.2 V floor. In moderate inversion that voltage fell to
0.27 V at ff_hot, so ``in`` at code 0 (0.47 V) sat below ``mg`` (0.54 V) and
the common gate left saturation. What the common gate needs is room above its
drain, so the code-0 level is now an NMOS replica of the mirror master at its
current density plus 63 uA through 2.1 kOhm, about 0.13 V above ``mg`` at
every corner. The booster's output stage reaches the gate voltage that this
asks for at the bottom of the window (0.12 V at ss_cold, code 0).

1.13 Output-stage sink noise near the input resonance
-----------------------------------------------------

The regulated input is inductive below the loop's unity gain and resonates
with the SiPM's 8 pF near 100 to 200 MHz. A 200 uA current sink at the
booster output put 1.2 mV rms on ``vt`` through that resonance, and doubling
the output stage did not lower it (block decks, ff_hot and ss_hot, code 32).
The output stage is now loaded by a 1.5 kOhm resistor in parallel with a
100 uA sink, which keeps the stage fast at code 0 and lowers that share to
0.4 mV. A 2 pF capacitor from the output to vdd also lowered the noise, but
slowed the input so much that jitter rose to 119 ps, and a 0.5 to 1 pF
capacitor on ``vt`` did the same.

1.14 Miller zero resistor needed
--------------------------------

With the nulling resistor removed from the Miller network, the slope at the
80 fC level fell from 29.5 to 16 mV/ns at tt and jitter rose from 52 to
92 ps (block deck, code 32), because the output stage no longer held its
impedance low near the input resonance. A short res_high_po (l = 1 um,
about 0.6 kOhm) is in series with the 2 pF. Jitter stays within 2 ps for
0.35 to 1 um and rises by 5 ps at 2 um.

1.15 Phase margin read as 446 degrees
-------------------------------------

The loop gain of the new input stage has a sharp resonance near 170 kHz,
where the filtered bias rail of the bias source (100 kOhm against about 8 pF
of gate capacitance) meets the loop. Its phase turns by a whole turn there,
so the unwrapped phase at the crossing read 266 degrees at code 63 and the
margin 446 degrees. A 40 us transient with a 5 uA step into ``in`` rings
neither at 170 kHz nor at the crossing (block deck, tt, code 63). The margin
is now taken modulo 360 degrees into [-180, 180), with a test of a loop whose
phase turns a whole turn either way. The rail filter comments claimed a pole
near 1 kHz. 100 kOhm and 1.8 pF put it near 0.9 MHz, and the gates on the
rail bring it near 0.2 MHz.

1.16 DAC span at the low resistor corner
----------------------------------------

The span follows the res_high_po corner and its temperature coefficient,
because the unit current comes from the ideal 10 uA bias. It read 0.487 V at
ff_cold with the first-cut resistor (dac bench). The DAC resistor was raised
to 9.3 kOhm (2.85 um wide), which gives 0.516 V at ff_cold and 0.660 V at
ss_hot. At ss_hot the window from the code-0 level (0.740 V) to vdd - 0.2 V
is 0.680 V, so ``in`` at code 63 keeps 20 mV of headroom there (zin bench).
The 20 mismatch samples at tt spread the span by 25 mV (one sigma), mostly
through the bias mirrors that set the unit current, so at ss_hot a sample
one sigma high would reach the bias source's limit. Only tt is run with
mismatch.

1.17 Bias source slow after power-up
------------------------------------

The filter of the bias source's gate line ``pbs`` (100 kOhm into 1.8 pF and
the source's own 20 pF of gate) set a time constant of 2.2 us, so the 600 uA
bias source, and the mirror with it, was still rising 5 us after the supply
ramp: the low-range copy carried 51.7 uA at 5.25 us and 57 uA at 6 us against
60 uA at DC (powerup bench at tt in the low range, schematic energy path and
extracted core). That drift released the clamp after power-up (note 3.22).
``xrfs`` is now 10 kOhm, which puts the pole near 0.7 MHz, and ``mg`` settles
within 2 us of the ramp. The filter passes more of the reference diode's
noise: 1.67 against 1.60 mV rms at ``vt`` at ff_hot, and jitter_160fc reads
71.8 against 68.9 ps at ff_hot and 73.4 against 70.7 ps at ss_hot (jitter
bench, ``signoff sim`` before and after the change, extracted core).

2 DAC and timing discriminator
==============================

2.1 Low-Vt PMOS below its smallest length
-----------------------------------------

``pfet_01v8_lvt`` at L = 0.15 um has no model bin, and ngspice stops with
"could not find a valid modelname". The DAC's steering switches use
L = 0.35 um.

2.2 DAC units too small to match
--------------------------------

A 1 uA low-Vt unit of W = 0.8, L = 2 um mismatches by about 10 %. The units are
now regular-Vt PMOS of W = 8, L = 4 um with their own diode of ten units.

2.3 Unit current off by 20 %
----------------------------

W = 4 um units copied from a single W = 40 um diode carried 1.2 uA, because the
threshold depends on width. The diode is now built from ten unit instances.

2.4 Systematic offset from the output inverter
----------------------------------------------

The first buffer inverter could not trip near the second stage's balance
level, which left 0.9 to 1.4 mV of systematic offset. A PMOS gain stage at the
mirror's current density now drives the inverters and removes it.

2.5 Slow firing edge and wide hysteresis
----------------------------------------

A class-A stage with a 20 uA pull-down made the firing delay 2.1 ns; the
polarity was turned so that the PMOS drives the firing edge, giving 1.2 ns.
The first hysteresis was 6.9 mV (2.5 uA into a W = 10, L = 2 um pair); a
W = 16, L = 1 um pair with 2 uA gives 3.3 mV.

3 Energy path
=============

3.1 Replica nulling cancelled the signal
----------------------------------------

A replica on ``mg`` carried the pulse as well as the idle current, so it
nulled the signal too. It was removed, and the holder now sets the whole
nulling current through a degenerated transconductor.

3.2 Holder latched at start-up
------------------------------

A brake switch discharged ``hold`` backwards and an 8 pF capacitor let the
start-up overshoot into the latched state. The brake was removed, excess
nulling current now flows into the sense units so that the approach is
proportional, and ``hold`` is 16 pF.

3.3 Holder kicked at each pulse end
-----------------------------------

The reference switch recharged its node from ``hold`` by about 20 nA at the
end of each pulse. The reference is now steered ahead of its cascode, and the
sense cascode is gated by ``dsense``.

3.4 Integrator overshoot after each ToT
---------------------------------------

``vint`` overshot by 20 mV at the end of each pulse because the loop-zero
capacitor discharged while the clamp was released. ``xmfl`` now holds that
capacitor near the clamp threshold.

3.5 Charge lost on large low-range pulses
-----------------------------------------

The copy drain dipped to 0.12 V on the 190 uA peaks of 16 pC fired at once,
losing about 2 % of the charge. The copy drain was raised to 0.48 V and the
summing node to 0.6 V.

3.6 Conductance at the integrator
---------------------------------

A short-L cascode on the standing source gave 60 to 340 nS at ``vint``. It is
now L = 4 um, giving 4 to 14 nS at tt, under the 50 nS budget.

3.7 Multi-finger units skewed at ff
-----------------------------------

The ff models give multi-finger devices in weak inversion 7 to 10 % less
current per finger than single-finger ones, which left a residual of -7 nA at
ff_cold. Matched units are now separate single-finger instances.

3.8 Clamp loop oscillated during start-up
-----------------------------------------

At start-up the clamp carries about eight times I, which raised its loop
gain. A 100 kOhm source degeneration (``xrs``, with 200 kOhm in the replica)
keeps the gain within a factor of four.

3.9 Holder stuck after a fast step
----------------------------------

The holder is held while ``e_out`` is high, so a fast rise of the copy's idle
current by more than I/2 leaves ``e_out`` high for good. A watchdog now pulls
``hold`` back to its start after about 20 us of ``e_out`` high. A fast
``vreg`` step from 1.1 to 0.85 V and a live range change still take 30 to
50 us to recover.

3.10 Excess path dead at ss_cold
--------------------------------

At start-up the nulling source exceeds the copy, and the excess must reach
the sense units so that the holder sees it. A regular-Vt diode from ``nsum``
to ``csns`` could not open within the nulling source's compliance at 1.62 V
and -20 C, so ``hold`` crept at 6 mV/us and ``xmcas`` was still off after
30 us: no energy pulse came out at ss_cold. ``xmxs`` is now a low-Vt PMOS
gated by ``ncg``, which falls whenever ``xmcas`` is off.

3.11 Holder arrived before the copy settled
-------------------------------------------

A strong excess path brought ``hold`` to its end point in 4 us, while the
copy's idle current was still rising after power-up, and the later rise
latched ``e_out`` until the watchdog cleared it. ``xmxs`` was made small
(W = 0.42, L = 1 um), so the approach ends after 9 to 11 us.

3.12 Range switches off at ss_cold
----------------------------------

The cascode gate level ``vkb`` sits near 1.13 V at ss_cold, where both
regular-Vt devices of the range transmission gates are off at 1.62 V. They
are now low-Vt.

3.13 Decision replica starved at 1.62 V
---------------------------------------

``xmrt``, the level shift for the follower ``xmfl`` that held the zero
capacitor up while the clamp was released, stacked on the I/2 replica and
pushed its top to the supply at ss_cold. ``dref`` then fell 245 mV below the
idle ``dsense``, and one pixel no longer tripped ``e_out``. Low-Vt devices
cut the gap to 160 mV, not enough. The follower and ``xmrt`` were removed: a
low-Vt transmission gate now lets the zero capacitor go while ``e_out`` is
high, so it keeps its idle level through the pulse, and the replica is back
to its own height.

3.14 Two energy pulses for one pixel at ff_hot
----------------------------------------------

At ff_hot the clamp took hold for a moment during a one-pixel pulse, so
``dsense`` crossed ``dref`` twice and ``e_out`` gave two pulses. The energy
discriminator now has about 8 mV of hysteresis on ``dsense`` (1 uA into
``db`` while ``e_out`` is high). With 2 uA the mismatch run lost the
smallest charge in two of ten samples, against one with 1 uA.

3.15 Operating point in the holder's latched state
--------------------------------------------------

The baseline holder was held while ``e_out`` was high, so every state with
``e_out`` high was also a DC solution. At ss_cold the operating point of the
channel fell back to ngspice's transient op and landed latched (``vint`` at
0.19 V, ``ncg`` at vdd). The watchdog did not help at DC: it acted through
``e_out``, whose hysteresis left a fold on the solver's gmin path, and
gmin stepping starts from ``hold`` near 0 V, the latched side. The holder
now never sees ``e_out``. Its reference is switched by a detector on
``dsense`` without hysteresis (``rsr``, about 0.6 V), a trickle of 10 to
50 pA keeps raising ``hold`` while the clamp is released, and the watchdog is
reset by ``dsense`` and re-enables a second reference unit instead of pulling
``hold`` to vdd. At DC a released clamp therefore meets the full reference,
and the operating point converges directly at every corner, both ranges and
codes 0, 32 and 63 (block decks, 90 operating points with supply and
threshold varied).

3.16 Reference switched by a comparator-level threshold
-------------------------------------------------------

Switching the reference at ``dsense`` against ``dref`` (an amplifier with no
hysteresis) kept the holder still until the comparator's own threshold, but
left DC solutions with the clamp held near I/2 and ``e_out`` high at
ss_cold and ss_hot, because the amplifier's linear region let the holder
balance on a part of the reference. A detector at about 0.6 V, far below any
clamp current that matters, has no such solution.

3.17 Reference still on as the clamp releases
---------------------------------------------

With the detector loaded by one return unit, ``rsr`` took about 80 ns to
rise after ``dsense`` fell, and the reference raised ``hold`` by 0.1 mV at
the start of each pulse, which cut an 8 pC ToT at tt by 6 % and moved the
range ratio at ff_hot from 7.66 to 7.49. Ten units and two inverters leave a
0.12 mV step and a 4 % shorter ToT; the step is the same in every pulse, so
the INL does not change.

3.18 A holder flipped to start from 0 V
---------------------------------------

A holder with ``hold`` at 0 V for the strongest nulling, so that gmin
stepping starts on the safe side, converged at every corner, but its sense
had to come back through a PMOS mirror, whose cascode node dropped 0.3 V at
each release and moved the nulling by about I/2, and a fast approach from
0 V reached ``hold``'s end point before the copy current had settled at
ss_hot and tt, which latched the clamp for some 30 us. It was not kept.

3.19 Release detector loading dsense
------------------------------------

A release detector of 4.2 um slowed ``dsense`` so that one mismatch sample of
the energy bench at tt gave no energy pulse for one pixel. The detector is
back to 0.42 um, and all 10 samples decide, with the smallest one-pixel ToT at
110 ns (energy bench, tt).

3.20 Conductance at vint over the whole swing
---------------------------------------------

The ``vint`` bench pulls ``vint`` from the baseline to 0.9 V below it and
reads the current into it in 0.1 V steps with the clamp released. The first
cut gave 1 to 6 nS over the middle of the swing at every corner, but within
0.3 V of the baseline the current stepped by some 100 nA, and at tt and
ss_cold the bottom of the swing reached ``nsum`` (about 0.6 V), where
``xmcas`` leaves saturation. The worst step read up to 4984 nS, and at ss_hot
``vint`` could not be taken the full 0.9 V down.

Second attempt. The step near the baseline came from the nulling source, not
from the holder. The clamp amplifier's cascodes and the nulling cascode
``xmnc`` shared the gate line ``pc2``, which moved by 3 mV as the amplifier's
pair switched over, and ``xmnm``, with only 0.22 V across it, passed this on
to ``nsum``. ``xmnc`` now has its own gate line ``pcn`` (a 1 uA diode and
0.2 pF to vdd), which leaves ``xmnm`` 0.55 V. ``signoff sim`` of the vint
bench (schematic energy path, extracted core) then reads 24.5 nS at tt and
21.4 nS at ff_cold. At ff_hot the last 0.1 V under the baseline reads
65.4 nS, most of it from the standing current source of ``xmcas``, whose two
devices have some 0.15 V each there at 85 C. Halving that current to 0.5 uA
gave 33.2 nS at ff_hot, but the zin bench's operating point at ff_cold and
code 0 then needed ngspice's transient fallback, so the standing current
stays at 1.2 uA. At ss_cold the bottom of the swing, 0.42 V at 1.62 V, lies
under ``nsum`` (0.64 V) and reads 4156 nS, and at ss_hot ``vint`` stops at
0.44 V.

Third attempt. ``nsum`` was lowered with a wider ``xmra`` in weak inversion,
first with the copy cascodes' gate line lowered so that the copy drains sat
near 0.17 V, then with the copy cascodes removed and the range chosen at the
copy gates. With ``nsum`` at 0.45 V ngspice found the operating point only by
its transient fallback, and a power-up transient from 0 V showed the holder
falling behind the copy as the copy settled, so that the clamp released and
the watchdog took some 45 us to restore it. With ``xmra`` at W=4 the
operating point converges, but ``nsum`` stays at 0.54 V at tt and 0.58 V at
ss_cold, which leaves the bottom of the swing at the ss corners out of reach.
This attempt was not kept. Reaching 0.42 V needs an amplifier that holds
``nsum`` against a reference near 0.3 V rather than at its own Vgs, with the
holder's start-up checked again around it.

The 2 pC that the 16 pC full scale leaves on ``vint`` takes it to 0.63 V at
the ss corners, where the vint bench's ramp reads 2.9 pF on the node, so the
largest low-range charge reaches the same edge. The ToT INL at ss_hot reads
0.31 % (tot bench). The row stands in ``signoff/pending``.

3.21 Power-up gear for the baseline holder
------------------------------------------

In the high range the holder brings ``hold`` about 1 V down from vdd after
power-up, and its last per cent settled with a time constant of 2 to 3 us, so
a 12.8 pC probe was still 31 % short at 24 us at ss_cold (note 4.8). A timer
from power-up (one return unit into 1.35 pF, two inverters) now adds seven
sense units and seven reference units to the holder for its first 29 to 45 us
(29 us at ff_hot, 39 us at tt, 45 us at ss_hot), so the approach and its
last per cent run eight times faster; the clamp current at equilibrium is
still I. The gear's sense and reference meet at ``gsum`` and reach ``hold``
through ``xmssc`` alone, so a pulse cuts them as it cuts the main sense, and a
fixed 1 uA slew aid speeds the approach while ``ncg`` is low. At DC the timer
has expired and the gear's sense units are off.

Three slips of the first cuts are kept in the netlist's comments: steering
the gear's reference with the main release detector loaded ``rsn`` and
``rsp`` and moved the settled ToT, so the gear has a detector of its own; a
pull-down of the units' gates that overlapped their switch shorted ``csns``
and released the clamp, so ``gearo`` rises through a return unit some 100 ns
after the gear ends; and eight times the excess of ``xmxs`` brought ``hold``
to its end before the copy had settled, which also released the clamp, so
the gear's sense waits for ``ncg``.

The gear's end then kicked the baseline. A probe fired within 0.5 us of it
gave a ToT 1.4 to 1.9 % long at tt (copies of the powerup deck of a
``signoff sim`` run, schematic energy path and extracted core, with the
1 ns breakpoints of note 4.10): ``xmgs``
left some 0.3 fC of channel charge on ``snsd`` as it opened, 18 uV on the
16 pF of ``hold``, and the drains of the seven gear reference cascodes rose
1.2 V to vdd when their current stopped, which lifted ``pc`` by 2.4 mV and the
return and standing currents with it. A half-size dummy ``xmgsd`` on the
opposite edge takes back the charge, and the gear's reference now flows into a
diode of seven sense units' width once the gear ends, so ``grefc`` moves by
50 mV instead of 1.2 V. Probes from 36 to 40 us at tt then read within
0.28 % of the settled ToT in the same decks, the worst at 39.0 us, as the gear ends. The
diode carries the seven reference units, about 0.15 uA, for good.

The gear moves the longest ToTs a little. The tot deck of one ``signoff sim``
run at tt, run again with the energy path swapped, reads an INL of 0.35 %
(low range) and 0.33 % (high range) without the gear, 0.39 % and 0.37 % with
the first gear, and 0.46 % and 0.38 % with the wider ``xmgs`` and its dummy,
against the row's 3 %. The full-scale high-range ToT grows by 0.2 %. The
devices on ``snsd`` are the likely path, through ``xmssc`` while the clamp
is released; this was not traced further.

3.22 Low range dead after power-up
----------------------------------

In the low range the clamp released about 5 us after the power-up ramp with
no charge, ``vint`` fell to 0.09 V and ``e_out`` stayed high through the whole
40 us idle run (powerup bench at tt with ``range_level=0``). The powerup bench
judged the high range alone, where the same drift is eight times smaller, so
the row read 16.25 us. Plots of ``hold``, ``pbs``, ``mg``, ``ncg``,
``dsense`` and ``vint`` from a copy of the deck showed the cause. The holder,
sped up by the power-up gear, brought the nulling current down to the copy
while the copy was still rising with the bias source (note 1.17). The copy
then outran the holder, the clamp released on that drift, and the release
froze the holder at 51.6 uA. With ``vint`` at the floor ``xmcas`` and the copy
cascode leave saturation, so the copy settles near 53 uA instead of 60 uA,
and the watchdog's 21 nA into 16 pF needs some 45 us to lift the nulling the
8 uA that the clamp needs to take hold again.

The fix is at the bias source: with its filter at 10 kOhm the copy has settled
before the holder arrives, so no mechanism was added to the energy path. The
powerup bench, which now judges both ranges, reads 11.0 us (high range) and
9.1 us (low range) at tt, 14.75 and 14.4 us at ss_cold and 14.4 and 8.4 us at
ss_hot (``signoff sim`` of the powerup bench, schematic energy path and
extracted core). The small ``xmxs`` of note 3.11 and the gear's slew aid,
which both keep the holder from arriving before the copy has settled, were
kept. A trial without the slew aid, with the gear's sense units on ``gsum``
from the start, died in the low range at tt as before, but at 2 us: the gear's
sense on the excess brought ``hold`` to its end before the mirror had risen.

3.23 Live range change and DAC step
-----------------------------------

The range pin and the DAC code can be changed while the channel runs. Each
change moves the idle current of the energy copy (eightfold with the range),
and ``e_out`` is wrong until the baseline holder has nulled the new current.
The live bench (``benches/live.sp``, ``make live``) measures how long. From
the operating point it fires one pixel at once in range 0, or eight LYSO
pixels in range 1, every 4 us. It changes the pins 2 us after the fourth
charge, through 1 kOhm with a 1 ns edge, and fires on for 124 us, or for
748 us from range 1 to range 0 (664 us in the run at tt). A charge is right
when it gives exactly one ``e_out`` pulse whose ToT lies within 2 % of the
settled ToT of the same charge in the new state, which the deck first measures
from that state's operating point. The blind time runs from the change to the
end of the last wrong pulse, and three right charges must follow it.

The table below gives the blind time of each case and what ``e_out`` does in
it. The figures come from ``signoff sim`` of the live bench at commit 5d64466
in a scratch configuration that includes ``signoff/meltot.toml``
(``--corner tt`` or ``ss_cold``, ``--at live_case=1`` to ``6``), on the
extracted input stage and timing discriminator and the schematic energy path.
A missing charge is one that gave no pulse, and a short or long pulse is one
whose ToT is more than 2 % off.

.. list-table::
   :header-rows: 1
   :widths: 28 10 14 48

   * - Change
     - Corner
     - Blind time
     - ``e_out`` in that time
   * - range 0 to 1, code 32
     - tt
     - 18.2 us
     - 3 missing, then 2 short (125 and 175 ns against 182 ns)
   * - range 0 to 1, code 32
     - ss_cold
     - 26.3 us
     - 4 missing, then 3 short
   * - range 1 to 0, code 32
     - tt
     - 554 us
     - high from the change to 550 us, then 1 short
   * - range 1 to 0, code 32
     - ss_cold
     - over 748 us
     - high to the end of the run
   * - code 0 to 63, range 0
     - tt
     - 6.2 us
     - 2 short
   * - code 0 to 63, range 0
     - ss_cold
     - 10.2 us
     - 1 missing, then 2 short
   * - code 63 to 0, range 0
     - tt
     - 70.2 us
     - high to 66 us, then 1 missing and 1 short
   * - code 63 to 0, range 0
     - ss_cold
     - 106 us
     - high to 101 us, then 1 missing and 1 short
   * - code 0 to 63, range 1
     - tt
     - 6.2 us
     - 2 short
   * - code 0 to 63, range 1
     - ss_cold
     - 10.3 us
     - 1 missing, then 2 short
   * - code 63 to 0, range 1
     - tt
     - 54.2 us
     - high to 48 us, then 1 missing and 1 short
   * - code 63 to 0, range 1
     - ss_cold
     - 66.3 us
     - high to 56 us, then 1 missing and 2 short

A change that lowers the copy current (range 0 to 1, code 0 to 63) leaves the
nulling source above the copy. ``vint`` rises above the baseline, so the first
charges do not release the clamp, and the excess path of ``xmxs`` brings
``hold`` down (from 1.2 to 0.52 V at tt for the range) in some 10 us. The
pulses that follow are short until the clamp current has settled.

A change that raises the copy current (range 1 to 0, code 63 to 0) releases
the clamp for good. ``vint`` falls to the floor, ``e_out`` stays high, and the
release cuts both the holder's sense and its reference, so only the watchdog
moves ``hold``. It acts some 37 us after the release at tt and at ss_cold, not
after the 20 us in which ``wd`` reaches the threshold of ``xmwn``, because
``xmwk``, whose gate is ``wd`` itself, keeps taking the unit's current until
``wd`` has risen further (to about 1.1 V at tt and 0.75 V at ss_cold). It then
raises ``hold`` at I/8 into 16 pF, 1.3 mV/us at tt and 0.88 mV/us at ss_cold.
A DAC step needs ``hold`` to move 30 mV (range 0) or 6 mV (range 1) at tt, so
its blind time is mostly the watchdog's delay. The range needs 0.68 V, which
takes 520 us at tt. At ss_cold ``hold`` was still 35 mV short of its level at
the end of the run, which puts the recovery near 800 us.

A trial copy of the energy path under ``build/`` shortens the released case
with two changes in the watchdog. ``xmwu`` becomes a single W = 24, L = 1 um
device (about 0.8 uA at tt in place of I/8, with ``xmwhc`` widened to
W = 24 um to carry it), and ``xmwk`` is gated from a minimum inverter on
``wdb`` instead of from ``wd``, so the watchdog acts when ``wd`` crosses the
threshold of ``xmwn``. The table below gives the blind times of the same deck
with the trial cell, run by ngspice on the flattened decks that
``signoff sim`` wrote, with only the energy path swapped. The settled ToTs in
the new state are unchanged to 0.01 %.

.. list-table::
   :header-rows: 1
   :widths: 28 10 16 16 30

   * - Change
     - Corner
     - As drawn
     - Trial
     - Trial ``e_out``
   * - range 1 to 0, code 32
     - tt
     - 554 us
     - 42.2 us
     - high to 32 us, 1 missing, 2 short
   * - range 1 to 0, code 32
     - ss_cold
     - over 748 us
     - 62.2 us
     - high to 52 us, 2 missing, 1 short
   * - code 63 to 0, range 0
     - ss_cold
     - 106 us
     - 46.3 us
     - high to 33 us, 2 missing, 2 short

With the wider source alone, the range change at tt took 58.2 us, because the
watchdog still waited for ``wd`` to reach 0.8 V. In the trial the watchdog
acts 17.5 us after the release at tt and 29 us at ss_cold, then ``hold`` rises
at 53 mV/us (tt) and 34 mV/us (ss_cold) and overshoots its level by some
0.1 V, which costs one or two missing and short pulses while the excess path
brings it back. The trial leaves the range change from 1 to 0 above 50 us at
ss_cold, where the watchdog's delay alone is 29 us. That delay has to stay
longer than the longest ToT, so the tot bench must show at every corner that
its largest charge does not trip the earlier watchdog before the change is
made in ``cells/``. Until then a range change from 1 to 0 and a downward DAC
step blind the channel for the times of the first table.

4 Benches and measurement
=========================

4.1 Loop-gain probe read the wrong way round
--------------------------------------------

The single-expression form of Tian's loop gain assumes that the test
current is injected on the same side of the series voltage source as the
voltage that is read. A first deck injected on the other side, and an ideal
two-pole loop then returned a wrong gain. The stability bench now injects on
the booster side and reads that node, as the routine in ``meltot/loop.py``
expects and its tests check.

4.2 Markers after the pulse
---------------------------

The first pulse markers rose 0.5 ns after each avalanche, so a two-pixel
pulse was already below the 80 fC level when its window opened, and the
slope was not found. Markers now cross 0.5 V at the avalanche itself.

4.3 Step overshoot of a current-integrating loop
------------------------------------------------

The first stability figure for the clamp was the peak of the clamp current
over a current step into ``vint``. That peak exceeds the step in any loop that
must also remove the charge gathered on the integrator, so it read 275 % on a
well-damped loop. The figure is now the swing of ``vint`` past its idle level
after its peak.

4.4 ToT bench fired before the holder had settled
-------------------------------------------------

At ff_hot the baseline holder is still settling 32 us after power-up, though
the power-up row (input, outputs, integrator level) is met by 8 us. A pulse
then latched ``e_out`` for 10 us and swallowed four of the seven charges.
The ToT bench now fires its first charge at 42 us.

4.5 Operating point of the stability bench at ss_cold
-----------------------------------------------------

With the whole energy path in the stability bench, its operating point at
ss_cold fell back to a transient that did not end. The bench now loads
``mg`` with the gates of the two energy copies alone, which is all that the
input stage sees of that path. The noise run of the jitter bench likewise
holds ``vth_t`` 50 mV under the 80 fC level, because with the comparator at
its trip point the same fallback did not end.

4.6 Planted booster fault left behind by the redesign
-----------------------------------------------------

The planted fault that shrank the booster's compensation capacitor patched
the first cut's netlist and no longer applied. Now that the input stage is
drawn and simulated from its extraction, a slip in its schematic shows up as
an LVS mismatch, not as a moved figure. The circuit fault now removes one of
the 32 unit sources of the DAC's top bit, a block that stays schematic, which
leaves a DNL of -1.0 LSB at code 32 (dac bench, tt).

4.7 Slope read between samples 0.5 ns apart
-------------------------------------------

The jitter bench's slope run steps at most 0.5 ns, and near the 80 fC level
ngspice took steps of 260 ps and more across an edge that lasts about 1 ns.
Moving a marker breakpoint by 5 ns changed the slope at ff_hot from 21.4 to
18.3 mV/ns, and the jitter figure from 75 to 88 ps, on the same extracted
netlist. The bench now places breakpoints every 10 ps for 4 ns from each
avalanche, which gives 23.2 mV/ns and 69 ps there and adds under two minutes
to the run.

4.8 Power-up probe
------------------

The power-up bench now also fires a 12.8 pC high-range probe (80 LYSO
pixels) at a trial time and the same charge 50 us later; the settling time
is the latest of the idle levels and the earliest probe time whose ToT is
within 1 % of the later one, found by bisection between 2 and 24 us to
0.5 us. With it the row reads past 24 us at ss_cold, where the probe is
30 % short at 24 us, and at tt (2 % short at 24 us): the holder's approach
in the high range takes ``hold`` some 1 V down from vdd at about 75 mV/us,
and its last per cent follows with a time constant of 2 to 3 us.

Two attempts at a faster holder did not hold the other rows. A 20 kOhm
degeneration with a wider ``xmxs`` gave 19.2 us at ss_cold but 20.6 us at
ss_hot, and pushed the clamp step overshoot to 22 % at ff_hot and the holder
step overshoot to 38 % at ss_hot. The holder flipped to start from 0 V (note
3.18) latched for some 30 us.

The third attempt is the power-up gear of note 3.21, which leaves the holder
as it was once the gear has ended. With it the powerup bench of note 4.10
(schematic energy path, extracted core) reads 16.25 us at tt, 17.5 us at
ss_cold, 18.5 us at ss_hot, 14.0 us at ff_cold and 14.5 us at ff_hot in run
R5 of the README, under the row's 20 us.

4.9 Work-rounds of the latched state dropped
--------------------------------------------

With the holder's latched state gone (note 3.15), every bench starts from
the operating point and fires within a few microseconds, in place of a 1 us
power-up ramp and 30 us of waiting. The stability bench loads ``mg`` with the
whole energy path again, and the jitter bench's noise run keeps ``vth_t`` at
the 80 fC level. No bench falls back to a transient operating point at the
five sign-off corners: each run's log was read for the fallback note in
channel, jitter, discrimination, zin, tot, energy, baseline, loops, cascode,
vint and threshold at all five corners, and in stability and power at tt and
ss_cold.

4.10 ToT of the power-up probe read in 10 ns steps
--------------------------------------------------

The power-up bench's trials ran with a 10 ns largest step, and ngspice took
``e_out``'s edges in a single step. One trial at 18 us at ss_cold (the deck of
a ``signoff sim`` run, schematic energy path and extracted core), run again
with other step patterns, gave a probe error of -1.2 % with no forced steps,
+0.45 % and +0.99 % with breakpoints in parts of the pulse, and +0.70 % with
breakpoints every 1 ns over the first 1.7 us of each probe; a 2 ns largest
step gave +0.72 % and ``reltol`` 1e-4 +0.69 %, so the last three agree within
0.03 % and the first ones do not, against a tolerance of 1 %. The bench now
plants breakpoints every 1 ns over the first 200 ns of each probe, where its
charge arrives, and over the fall of its ToT: from 0.5 to 1.7 us in the first
trial, at 24 us, and over 16 % around the ToT that this trial's later probe
gave in the trials after it. With a 50 ns largest step between them the same
trial reads +0.68 %, and a trial at ss_cold takes about 1.5 minutes alone on
the machine. The search now starts at 8 us, about where the idle levels
settle (7.4 to 13.1 us), not at 2 us, where the probe never settled, which
saves two trials a corner.

4.11 Power-up judged in both ranges
-----------------------------------

The powerup bench now runs the power-up, the idle run and the probe search in
each range and prints the later of the two settling times. The low range's
probe is 10 pixels fired at once, which puts the same 0.2 pC on the
integrator as the high range's 80 LYSO pixels. So that both ranges cost less
than the one did, the later copy of the probe is fired once in each range,
50 us after the latest trial time, and every trial is held to its ToT, so a
trial runs only to 2 us past its own probe's ToT. The search runs from 8 to
20 us, the row's limit, and the idle run is 30 us. The probe times are set
back past the idle run before each range: a first version left them at the
high range's last trial, so the low range's idle run carried that trial's
1 ns breakpoints and some 5000 extra time points. At tt the bench now
simulates 51500 time points for both ranges against 47300 for the high range
alone before (``signoff sim`` of the powerup bench at tt on both commits).

4.12 Level runs of 2.5 us
-------------------------

Ten benches measure the 80 fC level of ``vt`` with a half pixel before their
main runs, and each fired it 2 us into a run with a 1 ns largest step. The
runs start from the operating point, so in nine of them the half pixel is
now fired at 0.2 us and the run ends at 0.45 us, which saves some 2000 time
points in each of about 70 runs. The jitter bench fired it at 0.2 us too in
run R8 of the README and gave no value at any corner, because its
post-processing finds the half pixel by the marker at 2 us; it is back at
2 us. The discrimination bench at tt reads the same idle
``vt`` (0.92076 V) as before and a level of 15.70 mV against 14.64 mV. The
difference is the step pattern, not the circuit: the marker and the unused
one-pixel source planted breakpoints at 2 us, beside the half pixel, and the
lowest ``vt`` is read at the time points of a dip a few ns wide. The powerup
bench, which has no such breakpoints, read 0.90503 V both before and after
the filter change of note 1.17 and reads the same level as the new
discrimination bench (0.90506 V).

4.13 Release transient in the model's test charge
-------------------------------------------------

The first model bench fitted its integrator to the depth of ``vint`` after
small test charges (five pixels fired at once, 16 LYSO pixels). That depth did
not return at a steady slope: after five pixels at tt it fell back at 42 mV/us
100 ns after its peak and at 72 mV/us from 300 ns on, while ``hold`` took some
150 ns to complete the 0.12 mV step of note 3.17 (block deck of the input
blocks and the energy path, extracted input stage, tt). The fit read k = 0.105
and g = 92 nS, and missed the ToT of 8 pC by 4.2 % (low range) and 13.6 %
(high range) at tt (``signoff sim`` of that model bench, extracted core). The
bench now reads slopes of two test currents held long enough: 4 uA out of
``vint`` for 200 ns and a step into the pin for 600 ns, each from 80 or 300 ns
after its start and from 300 ns after its end. Four linear equations give C,
the net return current I - I_dc, g and k, and t0 is what the model's released
time leaves of the pin step's ToT.

4.14 Discriminator chatter moved the mirror
-------------------------------------------

An 8 uA step into the pin held ``vt`` within 2 mV of ``vth_t`` at the 80 fC
level for 600 ns. ``t_out`` toggled, and the current of the energy path's
regulated cascode moved between 1.84 and 2.28 uA, where with ``vth_t`` at 0 V
it stayed at 2.01 uA (model bench's block deck, extracted input stage and
timing discriminator, tt). The copy ratio read from such a run missed the low
range's 8 pC ToT by 9.8 %. The timing discriminator's switching therefore
reaches the mirror. A SiPM pulse crosses the threshold once and is not
affected, but a signal that dwells at the threshold would move the energy copy
while it chatters. The model bench holds ``vth_t`` at 0 V in its energy runs.

4.15 Idle LYSO source and the operating point at ff_cold
--------------------------------------------------------

At ff_cold the channel's operating point failed gmin and source stepping and
fell back to ngspice's transient operating point when the netlist held a LYSO
source firing no charge; the same harness without it converges by gmin
stepping. The model bench takes its operating points from a deck without
charge sources (``benches/model_point.sp``), in both ranges, and its later
runs start from them as nodesets, which also cuts each operating point from
about 10 s to 2 s.

4.16 Sampled spectrum wrapped round the model's energy grid
-----------------------------------------------------------

The model builds the mirror current of a pulse from its spectrum on a
sampled grid. The ringing of a pulse fired at once ahead of its start wrapped
round to the end of the 4 us grid, where it released the model's clamp again,
and the 8 pC ToT at ff_hot read 4.18 us against the channel's 3.47 us
(``signoff sim`` of the model bench, extracted core). The grid now starts
16 ns before the charge. The input's own ringing near 1 MHz, which Zin shows
between 0.3 and 3 MHz, also outlasted the 4 us grid, and ToTs longer than the
grid bent by up to 16 ns (ss_hot, low range). The grid is now 8 us long, and
the AC run of the input blocks starts at 100 kHz.

4.17 Timing edges of the model bench without a breakpoint grid
--------------------------------------------------------------

The model bench's timing run steps at most 50 ps and plants no breakpoints.
With the 10 ps breakpoints of note 4.7 the same run took 5311 time points
against 1094, and its delays after one and ten pixels differed by 0.7 and 5.7
ps (tt, extracted core).

4.18 Bias source tails in the model's energy runs
-------------------------------------------------

After the filter change of note 1.17 the model bench read
``tot_error_high_pct`` 5.31 % at tt, against 0.91 % with 100 kOhm, and the fit
of the high range moved from g 10.9 to 29.8 nS, I_dc from -9.7 to -4.9 nA and
t0 from 104.9 to 64.8 ns while the channel's ToT moved by 0.5 % (``signoff
sim`` of the model bench at tt on commit c8e0acb, and on a scratch copy with
``xrfs`` at 100 kOhm, extracted core). The pin node was not the path: ``in``
moved by 2 mV at most. Each edge of the 64 uA step swings ``vt`` by some
146 mV, which kicks ``nb`` by 5 mV for about 30 ns. ``xmsn`` passes the kick to
``pbsr`` (2.8 mV), and the 10 kOhm filter now lets 0.25 mV of it onto ``pbs``
(0.024 mV with 100 kOhm), where it decays with 0.32 us. The high-range copy
then drifted by 16 nA inside the step's slope window and carried a tail of
10 nA, falling to 2.4 nA 0.6 us after the step, inside the return window
(block deck of the model bench with probes added, tt, high range). The energy runs now hold
``vt`` at its idle level through 1 Ohm. ``pbs`` then stays within 4 uV and
the copy within 0.1 nA of flat, and the fit reads g 5.6 nS, I_dc -11.0 nA and
t0 106.5 ns, and ``tot_error_high_pct`` 1.08 % at tt (``make sweeps`` at
commit f426a39). Section 7.5 gives the part that is left.

5 Layout
========

The timing discriminator and the input stage are drawn by
``layout/draw_core.py`` from device cells that Magic's generators draw, and
signed off in ``signoff/core.toml``. The notes below record what DRC, LVS and
the extraction found while drawing.

5.1 Offset spread of the timing comparator
------------------------------------------

With the input pair split into four units of W = 4 um a side, the trip point
spread by 6.19 mV at 3 sigma over the 30 fixed-seed samples of the extracted
layout, and 6.6 mV over 100 samples of the schematic, against the 6 mV of the
timing budget. The pair alone gives about 2.2 mV sigma, not the 1.9 mV the
first cut assumed. Units of W = 6 um (WL 24 a side) give 5.3 mV over 100
samples of the extraction and 4.6 mV over the 30 of the row. The wider pair
adds about 35 fF to ``vt`` and some 3 ps of jitter at tt, and the hysteresis
is 2.4 to 3.7 mV.

5.2 Drawing slips caught by DRC and LVS
---------------------------------------

DRC found gaps in the corners of local-interconnect tap rings, narrow metal 1
left by a generator's own resistor guard ring, vias off the 5 nm grid, tap
contacts 0.165 um apart where a strip's middle fell off the grid, resistor
implants closer than 0.84 um, and a metal 3 pad within 1.34 um of a MIM plate.
Magic's latch-up rules (every diffusion within 15 um of a tap) needed a
substrate tap strip over the NMOS row, and the input bias source is drawn in
24 um fingers so that its well's tap ring reaches every part. LVS found ``vt`` and
``in`` on the same track over the bias source and the ``bout`` spine crossing
the ``boost`` track. Each was redrawn. Magic's generator also reuses an old
``.mag`` of the same name, so the script draws its devices in an empty
folder.

5.3 Parts split for drawing
---------------------------

Magic draws a MIM capacitor of at most 30 um a side, so the 2 pF Miller
capacitor is four 15.5 um units. The mirror master and timing copy are eight
units each, interleaved with dummies at the ends, and the bias source is two
halves. The schematic carries the same instances, and the input impedance at
tt moved by under 1 % (zin bench, schematic).

5.4 Parasitics of the input stage
---------------------------------

The extraction puts 381 fF of wiring on ``in``, 132 fF on ``mg`` and 27 fF on
``vt``. Most of the capacitance on ``in`` lies inside the wide bias source
(149 fF to its gate, 106 fF to vdd), and about 60 fF lies between the common
gate's source and drain strips. At tt the extraction costs about 6 ps of
jitter against the schematic (jitter bench, 63.9 against 57.6 ps).

6 Crossed corners
=================

Each block's shortest bench was run once, outside the sign-off run, at six
corners that the specification's ranges allow beyond the five sign-off
corners: ss at -20 C and 1.98 V, ff at 85 C and 1.62 V, ss with resistors and
capacitors low (at 85 C and at -20 C, 1.62 V), and ff with them high (at
-20 C and at 85 C, 1.98 V). They ran with ``signoff sim`` from a scratch copy
of ``signoff/meltot.toml`` whose only change is that corner list, on the
extracted input stage and timing discriminator and the schematic of the other
blocks, without mismatch. The table gives the worst figure of each bench.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - ss, -20 C, 1.98 V
     - ff, 85 C, 1.62 V
     - ss low RC, 85 C
     - ss low RC, -20 C
     - ff high RC, -20 C
     - ff high RC, 85 C
   * - zin at 10 MHz, worst code
     - 28.8 Ohm
     - 50.0 Ohm
     - 51.0 Ohm
     - 40.1 Ohm
     - 30.8 Ohm
     - 41.6 Ohm
   * - input headroom at code 63
     - 326 mV
     - 241 mV
     - 214 mV
     - 221 mV
     - 344 mV
     - 330 mV
   * - phase margin, worst code
     - 89.7 deg
     - 81.3 deg
     - 79.4 deg
     - 79.9 deg
     - 94.6 deg
     - 89.4 deg
   * - DAC span
     - 0.665 V
     - 0.521 V
     - 0.505 V
     - 0.460 V
     - 0.687 V
     - 0.738 V
   * - fires at 160 fC, silent at 40 fC
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
   * - energy decision (idle, one pixel, eight LYSO pixels)
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
   * - holder residual, worst of codes and ranges
     - 1.3 nA
     - 219 nA
     - 1.4 nA
     - 1.2 nA
     - 1.7 nA
     - 2.1 nA

Three cases fail, and each stands in ``signoff/pending``:

* The DAC span is 0.460 V with ss devices and low resistors at -20 C. The
  span is the unit current times a res_high_po, and the unit current comes
  from the ideal bias current, so the span follows the resistor corner and
  its temperature coefficient from 0.46 to 0.74 V. The window at ss_hot
  leaves no room for a larger resistor.
* The input impedance at code 0 reaches 51.0 Ohm with ss devices and low
  resistors at 85 C, and 50.0 Ohm with ff devices at 85 C and 1.62 V
  (up to 51.8 Ohm over 10 mismatch samples, finding N1 of the design
  review). The code-0 margin of the common gate is 63 uA times a
  res_high_po, which is lowest there, and the common gate leaves
  saturation.
* With ff devices at 85 C and 1.62 V the operating point of the low range
  lands with the clamp released and ``e_out`` high: the nulling source
  carries 67.7 uA against the copy's 69.5 uA, and the holder stays at
  1.12 V. The baseline bench then reads a residual of 219 nA.

The planned fix for the first two is a unit current that tracks the
resistor, from a flat-in-temperature voltage over a res_high_po, which leaves
the window room for a larger code-0 margin.

After the nulling cascode got its own gate line (note 3.20) and the holder
its power-up gear (note 3.21), the baseline bench was run again at ff, 85 C,
1.62 V and still reads 219 nA. The vint bench, which has no value at ss_hot
among the sign-off corners, was run at two of the crossed corners after the
nulling cascode change and before the gear: it reads 7292 nS with ff devices
at 85 C and 1.62 V and 4357 nS with ss devices and low resistors at 85 C, at
the worst step of the low range. Both fall under the vint row that stands in
``signoff/pending``; the cause at the ff corner was not traced.

7 Behavioural model
===================

``meltot/model.py`` states the channel as equations in numpy and scipy. The
model bench (``python3 -m meltot.model_bench``, a command bench of
``signoff/meltot.toml``) takes every parameter from block runs at the corner
being judged, through that corner's models and netlist, and then runs the
channel at the same corner beside the model. Its decks are
``benches/model_point.sp``, ``model_blocks.sp``, ``model_comparator.sp`` and
``model_channel.sp``. ``make sweeps`` runs the bench at every corner and takes
the model over the long ToT sweeps and a photopeak into
``doc/model_sweeps.rst``.

7.1 Equations
-------------

The avalanche current I of the fired pixels drives the benches' SiPM network,
which Zin(f) loads at the pin. With y_d and y_q one pixel's diode and quench
admittances, y_p their series and P the 1000 pixels, the current into the pin
is::

    i = I y_q / (y_d + y_q) / (1 + Zin (P y_p + s C_grid))

The share that does not charge the pin's own capacitance C_in enters the
mirror, and the timing node swings by::

    i_m = i (1 - s C_in Zin)
    v_t = -R i_m / ((1 + s/w1) (1 + s/w2))

The timing threshold is the lowest v_t of 80 fC, and the delay of ``t_out``
is the timing discriminator's own response to the model's v_t. While the
clamp is released, the depth u of ``vint`` under its baseline follows::

    C du/dt = k i_m - (I - I_dc) - g u

and the ToT is the time from the release to the return plus t0. For a short
pulse and a small g this is ToT = k Q / (I - I_dc) + t0.

7.2 Parameters
--------------

The block runs place the bias, the input bias, the input stage, the DAC and
the SiPM through ``benches/front_end.spice``, with the energy path and both
discriminators beside them, at DAC code 32. The table lists each parameter,
the run that gives it, and its value at tt (low range / high range) in the run
of ``make sweeps`` at commit f426a39, with the input stage and the timing
discriminator from their extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Parameter
     - Block run
     - tt
   * - Zin(f), C_in
     - AC run from 100 kHz to 10 GHz, 20 points a decade, current into the pin
     - 25.7 Ohm at 10 MHz, C_in 1.15 pF
   * - R, f1, f2
     - the same run, vt per pin current over the mirror's share, fitted from 2 MHz to 1 GHz
     - 2.19 kOhm, 205 MHz, 481 MHz
   * - delay of ``t_out``
     - timing discriminator driven with the model's vt of one pixel and of ten, threshold at the model's 80 fC level
     - 3.21 ns, 1.66 ns
   * - I
     - operating point, current of the return units
     - 172.9 nA
   * - C, I - I_dc, g, k
     - 4 uA out of ``vint`` for 200 ns, and in a second run 8 uA (low range) or 64 uA (high range) into the pin for 600 ns, ``vth_t`` at 0 V and ``vt`` held at its idle level in both
     - C 2.60 pF; I_dc -16.2 / -11.0 nA; g -0.9 / 5.6 nS; k 0.1045 / 0.01309
   * - t0
     - ToT of the pin step less the model's released time
     - 112.0 / 106.5 ns

Across the five corners of that run k reads 0.1011 to 0.1066 in the low range
and 0.01247 to 0.01356 in the high range, 13 to 20 % under the 1/8 and 1/64
of the copies' widths, while their ratio stays between 7.86 and 8.11. I_dc
differs between the ranges by 3 to 6 nA, which lowers the ratio of the ToT
slopes to 7.68 to 7.96 in the model's sweeps. The low range's g reads
-0.9 nS at tt and 0.1 nS at ff_cold; with C/g near 3 ms against a ToT of
4.5 us it moves the ToT by less than 0.1 %.

7.3 Agreement with the channel
------------------------------

The first table gives the ToT of 8 pC in each range at every corner, from the
same run of ``make sweeps`` at commit f426a39. The model's figures come from
the behavioural model, and the channel's from the channel simulated with the
input stage and the timing discriminator from their extracted layout and the
other blocks from their schematic. The last column is the bench's CPU time at that corner.

.. list-table::
   :header-rows: 1
   :widths: 12 13 13 11 13 13 11 14

   * - Corner
     - Low, model (us)
     - Low, channel (us)
     - Error
     - High, model (us)
     - High, channel (us)
     - Error
     - Bench CPU
   * - tt
     - 4.541
     - 4.548
     - 0.16 %
     - 0.675
     - 0.682
     - 1.08 %
     - 133 s
   * - ss_cold
     - 5.932
     - 5.974
     - 0.71 %
     - 0.856
     - 0.864
     - 1.01 %
     - 149 s
   * - ss_hot
     - 4.975
     - 4.966
     - 0.18 %
     - 0.736
     - 0.744
     - 1.07 %
     - 141 s
   * - ff_cold
     - 4.054
     - 4.101
     - 1.15 %
     - 0.606
     - 0.623
     - 2.65 %
     - 139 s
   * - ff_hot
     - 3.474
     - 3.473
     - 0.01 %
     - 0.532
     - 0.546
     - 2.66 %
     - 105 s

The second table gives the input impedance at 10 MHz and the delay of
``t_out`` after one and ten pixels fired at once, each against the threshold
at its own 80 fC level.

.. list-table::
   :header-rows: 1
   :widths: 12 20 9 20 9 20 10

   * - Corner
     - Zin 10 MHz, model / channel
     - Error
     - Delay 1 px, model / channel
     - Error
     - Delay 10 px, model / channel
     - Error
   * - tt
     - 25.67 / 25.57 Ohm
     - 0.36 %
     - 3.209 / 3.221 ns
     - 13 ps
     - 1.662 / 1.643 ns
     - 19 ps
   * - ss_cold
     - 31.55 / 31.31 Ohm
     - 0.77 %
     - 3.259 / 3.188 ns
     - 71 ps
     - 1.729 / 1.703 ns
     - 26 ps
   * - ss_hot
     - 37.53 / 37.42 Ohm
     - 0.27 %
     - 3.859 / 3.691 ns
     - 168 ps
     - 1.901 / 1.830 ns
     - 72 ps
   * - ff_cold
     - 21.13 / 21.00 Ohm
     - 0.62 %
     - 2.733 / 2.851 ns
     - 118 ps
     - 1.428 / 1.431 ns
     - 3 ps
   * - ff_hot
     - 24.48 / 24.46 Ohm
     - 0.07 %
     - 3.232 / 3.299 ns
     - 66 ps
     - 1.622 / 1.615 ns
     - 6 ps

The two ToT rows are the specification's (3 %). The other three rows are the
project's own, with these limits:

* ``model_zin_10meg``, at most 3 %: the model's Zin is the AC run of the input
  blocks placed without the top cell, and it should stand for the channel as
  closely as the specification asks of the ToT. The run reads 0.8 % at most.
* ``model_delay_1px``, at most 250 ps: the model's delays serve to plan the
  walk correction. From one pixel to ten the channel's delay falls by 1.42 to
  1.86 ns over the corners, and 250 ps keeps the model within a sixth of that
  where the comparator's overdrive is smallest and its delay steepest. The
  worst is 168 ps at ss_hot, where the model's 80 fC level is 3 % above the
  channel's.
* ``model_delay_10px``, at most 100 ps, the jitter limit at one pixel. The
  worst is 72 ps at ss_hot, against 48 ps at commit 73a05b0, before the
  filter change of note 1.17.

The bench takes 105 to 149 CPU-seconds a corner in this run, and took 108 to
167 s in earlier runs. The channel's 8 pC run in the low
range and the two operating points from scratch are its largest parts.

7.4 Planted fault
-----------------

``tests/faults/zero_switch_on_t_out.patch`` wires the energy path's ``e_out``
input to ``t_out`` in the top cell. The clamp's loop-zero capacitor is then
let go only while ``t_out`` is high, so it drains through most of each pulse
and the clamp takes hold late. The block runs place the energy path on the
right net, so the model does not move while the channel's ToT grows. The model
bench on a scratch copy of commit f426a39 with the patch (``signoff sim`` of
the model bench) read ``tot_error_high_pct`` 20.3 % and ``tot_error_low_pct``
5.5 % at tt, and 19.3 % and 4.1 % at ff_hot. A slip inside a
block, such as a missing return unit or a wrong copy ratio, reaches the block
runs as well as the channel, so the model would follow it. The fault is
therefore placed in the top cell. Its ``[[fault]]`` entry names
``model_tot_8pc_high``, the shorter of the bench's two ToT runs.

7.5 Timing edges in the channel's high-range ToT
------------------------------------------------

With the fix of note 4.18 the high range agrees within the limit at every
corner, but the model is short at each of them, and the ff corners read 2.65
and 2.66 % against 2.00 and 1.51 % before the filter change of note 1.17. The
part that the model lacks is the timing discriminator's own firing. The
table gives the channel's ToT of 8 pC in the high range from the model
bench's channel deck on commit f426a39 (extracted core). The firing row and
the model row are the model bench's own figures (``signoff sim`` at tt,
``make sweeps`` at ff_hot), and the other row is the same deck run again
with ``vth_t`` at 0 V.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Channel run
     - tt, 10 kOhm
     - tt, 100 kOhm
     - ff_hot, 10 kOhm
   * - ``t_out`` firing, threshold at the 80 fC level
     - 0.6825 us
     - 0.6792 us
     - 0.5461 us
   * - ``vth_t`` at 0 V, ``t_out`` low
     - 0.6732 us
     - 0.6752 us
     - 0.5311 us
   * - model
     - 0.6751 us
     - 0.6731 us
     - 0.5315 us

The firing lengthens the ToT by 1.4 % at tt and 2.8 % at ff_hot, against 0.6 %
at tt with the filter at 100 kOhm (a scratch copy with ``xrfs`` at l=96, whose
model was fitted with ``vt`` free). The model's energy runs keep ``t_out`` low
(note 4.14), and in the high range the model agrees with the channel without
firing to 0.3 % at tt and 0.1 % at ff_hot. The edges of ``t_out`` may reach
the bias source through ``nb`` as those of ``vt`` do in note 4.18, but this
was not probed. In the low range the firing adds 30 ns at tt (4.5479 against
4.5179 us, the same runs), not the 74 ns that a tail of the bias source alone
would give through the eightfold copy, and the model's 4.541 us lies between
the two. A linear term for ``vt``'s coupling to the mirror, taken from AC runs
of the input blocks with ``vt`` free and held, moved the model's 8 pC ToT by
0.07 % at tt (commit f426a39 with the term added) and was not kept. No model
term for the firing is built, and until one is, the ff corners keep 0.34 % of
margin in the high range.
