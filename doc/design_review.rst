================================
meltot design review
================================

1 Scope
=======

The channel plan was reviewed before design work by reading and hand
calculation, with concrete cases worked through at the worst corner. A second
reading of the plan and the specification added cases C1 to C3. Each finding
below holds a failing case, its severity, the fix taken and the run that
covers it. No limit of the specification was eased by any fix. Figures
measured here are from the schematic: C1's first-cut drifts from a block deck
of the input stage at tt, and the results of the fixes from the full
sign-off run named in the README.

2 Findings
==========

The table lists every finding that held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The energy copy carries k times the input bias, and the bias source
       moves 3 to 5 % over the DAC span, so the copy's idle current moves by
       1 to 3 uA against a return current of 0.15 uA. At code 0 the
       integrator never returns; at code 63 the range ratio falls near 3.
     - high
     - Baseline holder: a slow loop nulls the copy's idle current against
       the clamp, is slowed while ``e_out`` is high and starts on the side
       that cannot latch. Residual budget 5 nA.
     - ``baseline`` bench (codes 0, 32, 63, both ranges), ``tot``,
       ``powerup``
   * - R2
     - A passive MOS clamp carrying the return current releases over some
       40 mV and adds about 0.8 us to every ToT, so 1.6 pC and 8 pC give a
       ratio near 2.9 against 5 +/- 1.
     - high
     - Active clamp, with its own stability row.
     - ``channel``, ``tot``, ``clamp``
   * - R3
     - With the energy threshold above a falling integrator, ``e_out`` is
       either high at idle or never fires.
     - high
     - ``vint`` falls from its baseline and ``e_out`` is high while ``vint``
       is below it.
     - ``channel``, ``tot``
   * - R4
     - A SiPM cathode referred to ``in`` carries no current in its 30 pF, so
       loop and noise benches see about 1 pF.
     - high
     - Cathode held by a fixed DC source to ground.
     - SiPM fixture test: 160 fC and 16 pC into a short, 30 pF at 100 kHz
   * - R5
     - At ss_cold, code 0, the common-gate gate must sit below the booster's
       floor, so the loop opens and the input impedance reaches 200 to
       500 Ohm. At ss_hot code 63 leaves the bias source no headroom.
     - high
     - Code-0 level from a replica of the common gate plus the booster's
       floor; low-Vt common gate in its own well on ``in``; low-Vt bias
       source sized for 0.2 V; input rows at codes 0, 32 and 63.
     - ``zin`` (prints ``in`` at codes 0 and 63 and the headroom),
       ``stability``
   * - R6
     - The integrator swings 1.0 to 1.13 V at full scale, and a baseline
       fixed to vss cannot suit both ff and ss_cold.
     - medium
     - C = 2.5 pF; baseline near vdd - 0.3 V; swing at most 0.9 V at the low
       MIM corner.
     - ``tot`` at ff_cold and ss_cold
   * - R7
     - 128 pC fired at once steps ``in`` by 1.6 V.
     - medium
     - The high range is fired with the 40 ns LYSO profile.
     - ``tot`` prints ``max_in_v``
   * - R8
     - The jitter band differed between the row and the plan, and the
       jitter bench had no 80 fC run of its own.
     - medium
     - One band, 10 kHz to 10 GHz; the jitter bench measures its own level.
     - ``jitter``
   * - R9
     - The ToT bench as planned costs about 44 minutes on 2 cores with its
       faults.
     - medium
     - Windows of ToT + 1 us (1.2 ToT + 1 us here), 2 ns maximum step,
       faults aimed at short benches, run time recorded.
     - CI log, README
   * - C1
     - A fixed ``vth_t`` cannot follow the idle level of ``vt``. Measured on
       the first-cut input stage at tt, with its load returned to vdd: idle
       ``vt`` moved 32 mV over the DAC span, 80 mV from -20 to 85 C and
       317 mV from 1.62 to 1.98 V, against a threshold 13 mV below idle.
     - high
     - A slow loop trims the timing load so that idle ``vt`` equals a
       ground-referred level, the gate voltage of an NMOS diode at the
       density where it is flat in temperature. ``vth_t`` is set against
       that level. Idle ``vt`` now spreads at most 7.3 mV over codes 0 to
       63, 5 % of supply and -20 to 85 C, at every corner.
     - ``threshold`` bench (``timing_idle_drift`` row), ``loops``
       (stability of the holder)
   * - C2
     - Idle currents 200 times the return current make ToT logarithmic
       through their output conductance at ``vint``.
     - high
     - The copy's idle current is nulled at a low-impedance summing node,
       and a regulated cascode passes only the signal into ``vint``; the
       sources at ``vint`` are long-L cascodes. Conductance at ``vint`` is 4
       to 26 nS over the swing at tt, ss_hot and ff_cold, under 50 nS.
     - ``tot`` INL rows; the conductance was checked with block decks, and
       a bench row of its own is listed in ``signoff/pending``
   * - C3
     - A threshold 1 mV below a baseline that follows vdd fails on 5 mV of
       supply drift and on random comparator offset.
     - high
     - The clamp holds ``vint`` at the ``vth_e`` pin, and the energy
       decision is taken from the clamp's own gate against a replica at
       I/2, so offset is common to the baseline and the threshold.
     - ``energy`` bench: ``e_out`` at idle and at the smallest charge in
       both ranges, at every corner and over 10 mismatch samples
       (``energy_decision``, ``energy_decision_mismatch``)

3 Review of the first cut
=========================

The first cut of the whole channel was reviewed after it landed: its
netlists were read, the channel, ToT and loop waveforms were plotted, and
the continuous-integration run was repeated on a clean clone. The findings
below were measured on the schematic. Each names the run that now covers
it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Jitter at one pixel missed at the hot corners before any layout
       parasitic: 111 ps at ss_hot and 118 ps at ff_hot. Above the
       booster's 35 MHz unity gain the input is the common gate's 1/gm,
       about 200 Ohm, so one pixel rises with a time constant near 1.6 ns
       on the SiPM's 8 pF.
     - high
     - Noise breakdown by device at ss_hot and ff_hot (design notes 1.9).
       Common gate in moderate inversion, a two-stage booster three times
       stronger, a resistor-loaded output stage. The slope at the 80 fC
       level doubled. Run R5 of the README gives 47 to 71 ps at the five
       corners on the extracted input stage and timing discriminator.
     - ``jitter`` at every corner, judged on the extracted input stage and
       timing discriminator
   * - F2
     - The input window was too narrow at both ends of the DAC range: the
       input impedance at 10 MHz read 91 Ohm at ss_hot code 63 and
       83 Ohm at ff_hot code 0, and ``in`` reached vdd - 0.16 V at ss_cold
       code 63. The follower's gate-source voltage left no room at the top
       and the booster's sinks none at the bottom.
     - high
     - PMOS common-source output stage reaching 0.12 V to vdd - 0.2 V;
       code-0 level from a replica of the mirror master plus 0.13 V, so the
       window starts where the common gate needs it.
     - ``zin`` (``zin_10meg`` at codes 0, 32 and 63, ``input_headroom``,
       ``input_headroom_mismatch``) at every corner
   * - F3
     - The power-up row read 11.9 us at ss_cold, yet a 12.8 pC high-range
       pulse 22 us after power-up gave a ToT 50 % short. The settling test
       did not include the baseline holder.
     - medium
     - The power-up bench fires a 12.8 pC high-range probe at the settling
       time and again 50 us later, and settled also means their ToTs agree
       within 1 %, read with breakpoints every 1 ns over each probe's
       edges (design notes 4.10). Two faster holders broke the loop step
       rows; a power-up gear that makes the holder eight times faster for
       its first 29 to 45 us holds the row (design notes 3.21 and 4.8).
     - ``powerup`` at every corner
   * - F4
     - The holder's state with ``e_out`` high was a DC solution, so at
       ss_cold the operating point of three benches converged only through
       ngspice's transient fallback, and the benches carried work-rounds.
     - medium
     - The holder is switched by the clamp's release, keeps a trickle while
       released, and its watchdog re-enables the reference, so no state with
       ``e_out`` high is a DC solution. Benches start from the operating
       point, and the work-rounds are gone.
     - every bench at the five corners, without the fallback note
   * - F5
     - The regulated cascode at ``nsum`` had no stability figure and the
       conductance at ``vint`` no bench row.
     - medium
     - Rows ``energy_cascode_loop`` (Tian probe between the amplifier
       output and the cascode gate, both ranges) and ``vint_conductance``.
       The loop has 71 to 75 degrees. The nulling cascode got its own gate
       line, which removed a 100 nA step near the baseline. The conductance
       row is met at tt and ff_cold and missed at ff_hot (65 nS) and at the
       ss corners, where the bottom of the swing lies under ``nsum``, after
       three recorded attempts (design notes 3.20).
     - ``cascode`` and ``vint`` at every corner; ``vint_conductance`` listed
       in ``signoff/pending`` with its records in ``doc/attempts``
   * - F6
     - The DAC span was 0.514 V in its worst mismatch sample at tt and
       0.487 V at ff_cold, where res_high_po is at its low corner.
     - medium
     - DAC resistor raised to 9.3 kOhm, 2.85 um wide, which the new code-0
       level leaves room for at ss_hot.
     - ``dac`` at every corner (``dac_span_corners``) and its 20 mismatch
       samples

4 Review of the second input stage
==================================

The input stage's booster changed its topology (a two-stage amplifier with a
PMOS output stage in place of the follower), and the DAC took a new code-0
reference. One reviewer who had no part in the design got only the
specification, a one-page plan of the changed blocks and their netlists, and
tried to break them with hand calculation and decks of its own on the
sky130A models, schematic, with 1 pF of pad capacitance on ``in``. It found
sound: the loop's phase margin (79.6 to 100.3 degrees over nine process,
supply and temperature combinations at codes 0, 32 and 63, with up to 10 nH
of bond wire), charge conservation at 16 pC fired at once and at 128 pC in
the LYSO profile, power-up at both ends of the range, the DAC's monotonicity
and the jitter estimate (42 to 80 ps). Its findings are below.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - At ff, 85 C and 1.62 V (a crossed corner), code 0, the common gate
       has 0.12 V across it against a saturation voltage of 0.20 V, and the
       input impedance at 10 MHz is 46.5 Ohm. Over 40 mismatch samples 7
       exceed 50 Ohm. The zin bench at that crossed corner gives 47.1 Ohm
       and up to 51.8 Ohm over its 10 fixed-seed samples.
     - medium
     - None yet. A larger code-0 margin lifts code 63 at ss_hot past the
       bias source's limit, because the DAC span follows the res_high_po
       corner. Listed in ``signoff/pending`` with the crossed-corner DAC
       span.
     - ``zin`` at the crossed corner, outside the sign-off corners
   * - N2
     - At ss and 1.62 V the bias source has 0.22 V across it at code 63
       against a saturation voltage of 0.31 V (85 C). Its current falls 18 %
       from code 0 to code 63, and 16 pC fired at once at code 63 loses
       0.9 % of its charge while ``in`` steps up.
     - medium
     - The bias source runs from its own PMOS diode at a quarter of the
       unit density, W = 1920 um, so it saturates near 0.16 V. Its current
       now falls 10 % over the window at ss_hot (block deck).
     - ``zin`` (``input_headroom``), ``holder_residual`` at codes 0, 32
       and 63
   * - N3
     - The idle holder of ``vt`` integrates a large pulse as an offset.
       After 16 pC fired at once ``vt`` sits 7.9 mV high at 200 ns and 1 mV
       at 1.2 us, and after 128 pC in the LYSO profile 5 to 8 mV at 1.2 us,
       against a threshold 11 to 17 mV below idle, so single pixels are
       missed for about 1 us after a large event.
     - low
     - None. No row of the specification covers pile-up, and a slower
       holder would lengthen power-up, which has its own row.
     - none

5 Review of the corners and core
================================

The channel with its drawn core was reviewed after it landed: the netlists
were read, the power-up, pile-up and input impedance runs were plotted, and
the continuous-integration run was repeated on a clean clone. The findings
on the energy path, and D1 on the documents, are below; each names the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The low range was dead after power-up. In the powerup bench at tt
       with the range pin low, the clamp released about 5 us after the
       supply ramp with no charge, ``vint`` fell to 0.09 V and ``e_out``
       stayed high through the 40 us idle run. The bench ran the high range
       alone, where it read 16.25 us.
     - high
     - The bias source's gate filter settled with a 2.2 us time constant,
       so the low-range copy was still rising when the holder reached it;
       the filter is now 10 kOhm and the mirror settles within 2 us (design
       notes 1.17 and 3.22). The powerup bench judges both ranges and prints
       the later settling time (design notes 4.11).
     - ``powerup`` at every corner, both ranges
   * - G2
     - The range ratio failed under mismatch. The 1/64 copy is one device
       of 3.75 x 0.5 um, and the DC ratio of the two copies over 20
       fixed-seed samples at tt ran from 6.94 to 8.97 (sigma 0.57). The
       nominal slope ratio is 7.68 at tt and 7.49 at ff_hot.
     - high
     - Open. A range step made in a second mirror away from ``mg``, whose
       eight large units set the 8:1 ratio, is being designed; it changes
       the energy path's architecture and gets its own review first.
     - none yet
   * - D1
     - ``vth_t`` set at 27 C, 1.8 V and held missed one pixel at ff, -20 C,
       1.98 V; after a supply interruption ``e_out`` stayed high long in the
       low range.
     - low
     - Datasheet sections 3 and 4.1 state both.
     - none
