==================================
meltot datasheet
==================================

meltot is one SiPM readout channel for a time-of-flight PET module chip on
SKY130. From one SiPM charge pulse it gives a timing edge on ``t_out`` and an
energy pulse on ``e_out`` whose width grows linearly with charge (linearized
time-over-threshold), in two ranges selected by a pin. Every figure in this
datasheet names its source: the behavioural model, the schematic, or the
extracted layout. The tables and plots marked as generated are written by
``make datasheet`` (``python3 -m meltot.datasheet``) from the last sign-off
run and from the output of ``make sweeps``.

1 Channel
=========

The SiPM anode is bonded to ``in``. A regulated common-gate input stage holds
``in`` at the level set by the 6-bit overvoltage DAC and passes the avalanche
current to an NMOS mirror. A 1:1 copy drives the timing node ``vt``, and the
timing discriminator asserts ``t_out`` while ``vt`` lies below ``vth_t``. A
cascoded copy of 1/8 (range 0) or 1/64 (range 1) discharges the 2.5 pF
integrator from its baseline, and a constant return current of about 0.17 uA
brings it back, so the integrator stays below its baseline for a time
proportional to charge. The energy discriminator holds ``e_out`` high for
exactly that time. The input stage and the timing discriminator are drawn,
and the channel's benches simulate them from their extracted layout
(capacitance only), with every other block from its schematic.

The block diagram below shows the blocks and the nets between them.

::

    SiPM anode                                          vth_t
      |                 +----------------------+  vt  +-----------------+
      +---- in ---------+ meltot_input_stage   +------+ meltot_timing_  +-- t_out
                        | regulated common     |      | disc            |
    dac0..5 +--------+  | gate, mirror, vt     |      +-----------------+
    --------+ meltot_+--+ vreg        mg       +--+          range  vth_e
            | dac    |  +----------------------+  |  +-------------+  dsense  +-------------+
            +--------+                            +--+ meltot_     +--dref----+ meltot_     +-- e_out
    ibias +-------------+  nb, pb to every block     | energy_path +<---------+ energy_disc |
    ------+ meltot_bias +                            +-------------+   e_out  +-------------+
          +-------------+

2 Pins
======

The pins of the top cell ``meltot_channel`` are listed below in their order.

=============  ===========  ============================================================
Pin            Direction    Function
=============  ===========  ============================================================
vdd, vss       supply       1.62 to 1.98 V, ground
in             analog in    SiPM anode; the signal current flows into the pin
ibias          bias in      10 uA reference current into the pin
vth_t          analog in    timing threshold, set at the 80 fC level below idle ``vt`` at
                            the operating supply and temperature
vth_e          analog in    integrator baseline and energy threshold
range          digital in   0: 0.16 to 16 pC, 1: 1.28 to 128 pC
dac0 ... dac5  digital in   overvoltage trim code, dac5 the MSB
t_out          digital out  timing edge, rising on the avalanche
e_out          digital out  energy pulse, width proportional to charge
=============  ===========  ============================================================

3 Operating conditions
======================

The channel was judged under the conditions below. Every bench drives the
pins through 1 kOhm and loads ``t_out`` and ``e_out`` with a minimum-size
inverter and 20 fF of wire.

==========================  ==============================================================
Condition                   Value
==========================  ==============================================================
Supply                      1.62 to 1.98 V, 1.80 V typical
Temperature                 -20 to 85 C, 27 C typical
Bias current (ibias)        10 uA into the pin
Timing threshold (vth_t)    the lowest level of ``vt`` after 80 fC (half a pixel) at the
                            operating supply and temperature, set again whenever either
                            moves. A threshold set at 27 C and 1.8 V and then held failed
                            to fire on one pixel with ff devices at -20 C and 1.98 V.
Energy threshold (vth_e)    vdd - 0.3 V
Range                       0 (low) or 1 (high), static during a pulse
DAC code                    32 unless a bench sweeps it (0, 32 and 63, or all 64 codes)
SiPM                        1000 pixels of 25 fF with 500 kOhm quench resistors (3 fF
                            beside each), 500 Ohm avalanche resistance and a 5 pF grid,
                            30 pF at the terminal, 160 fC a pixel
Charge profile              fired at once in the low range, 0.5 ns rise and 40 ns decay
                            (LYSO) in the high range
==========================  ==============================================================

The SiPM network follows KLAuS and STiC, section 1.2.7. Each figure of
section 5 holds at every corner below, unless its row names fewer, and rows
with mismatch samples are run at tt with fixed seeds.

.. generated: corners

Generated by ``make datasheet``. Rerun it rather than edit this block.

=======  =======  =======  ===============  ===========  ============
Corner   Devices  vdd (V)  Temperature (C)  res_high_po  cap_mim_m3_1
=======  =======  =======  ===============  ===========  ============
tt       tt       1.80     27               typical      typical
ss_cold  ss       1.62     -20              high         high
ss_hot   ss       1.62     85               high         high
ff_cold  ff       1.98     -20              low          low
ff_hot   ff       1.98     85               low          low
=======  =======  =======  ===============  ===========  ============

.. end of generated: corners

4 Usage conditions
==================

4.1 Power-up
------------

The power-up bench ramps the supply and the bias current from 0 in 1 us. The
channel is up when the input terminal lies within 2 mV of its final value,
both outputs are low and the integrator sits at its baseline, in both
ranges. The table gives the time from the start of the ramp.

The time holds for a channel that starts discharged. After a supply
interruption of a few microseconds, ``e_out`` stays high in the low range
long after the supply returns, until the holder's watchdog restores the
baseline, as after a live range change (section 4.2).

.. generated: powerup

Generated by ``make datasheet``. Rerun it rather than edit this block.

From run R8, the .ci/run of commit eab865d (its jitter bench gave no value),
written at commit 28dbbc1 with uncommitted changes.

==================================  =========  ==  ==============  ==============
Figure                              Limit      tt  Worst (where)   Source
==================================  =========  ==  ==============  ==============
Power-up to a settled channel (us)  max 20 us  11  14.8 (ss_cold)  extracted core
==================================  =========  ==  ==============  ==============

.. end of generated: powerup

4.2 Range change and DAC code step
----------------------------------

The range pin and the DAC code should be set before power-up. A live change
leaves ``e_out`` wrong for the times below, measured once outside the
sign-off run by ``make live`` (schematic energy path, extracted core, design
notes 3.23), with a pixel fired every few microseconds. A change that raises
the copy's idle current releases the clamp until the holder's watchdog
restores it, which takes far longer than the 50 us aimed at; this stands in
``signoff/pending``.

The table gives the time from the change to the last wrong energy pulse.

=========================  ============  ============
Change                     tt            ss_cold
=========================  ============  ============
range 0 to 1, code 32      18.2 us       26.3 us
range 1 to 0, code 32      554 us        over 748 us
code 0 to 63, range 0      6.2 us        10.2 us
code 63 to 0, range 0      70.2 us       106 us
code 0 to 63, range 1      6.2 us        10.3 us
code 63 to 0, range 1      54.2 us       66.3 us
=========================  ============  ============

The figures of section 5 hold for a channel that was powered up with its
range and DAC code already set.

5 Figures
=========

5.1 Specification and project rows
----------------------------------

The table lists every row of the specification's limits and the project's own
rows, with the figure at tt and the worst figure over the corners or the
mismatch samples. In the Source column, "extracted core" means that the bench
ran the input stage and the timing discriminator from their extracted layout
and every other block from its schematic, "extracted layout" that the block
ran alone from its extraction, and "model against extracted core" that the
figure sets the behavioural model against the channel at the same corner.
The jitter rows are estimates from ``.noise`` at ``vt`` over the slope at the
80 fC level.

.. generated: figures

Generated by ``make datasheet``. Rerun it rather than edit this block.

From run R8, the .ci/run of commit eab865d (its jitter bench gave no value),
written at commit 28dbbc1 with uncommitted changes. The Run column names the
configuration whose run made each figure, read from
``/work/ci-r8/build/signoff/meltot/spec/values.csv`` and
``/work/ci-r8/build/signoff/core/spec/values.csv``.

============================  ===============  =========  ================================  ============================  ===================  ===================
Row                           Limit            tt         Worst (where)                     Source                        Run                  Status
============================  ===============  =========  ================================  ============================  ===================  ===================
function_typical              min 1            1          1 (tt)                            extracted core                signoff/meltot.toml  met
function_corners              min 1            1          1 (tt)                            extracted core                signoff/meltot.toml  met
jitter_160fc                  max 100 ps       no value   no value                                                        signoff/meltot.toml  no value in the run
jitter_320fc                  max 50 ps        no value   no value                                                        signoff/meltot.toml  no value in the run
fires_160fc                   min 1 max 1      1          1 (tt)                            extracted core                signoff/meltot.toml  met
silent_40fc                   max 0            0          0 (tt)                            extracted core                signoff/meltot.toml  met
discrimination_mismatch       min 1            (samples)  1 (tt sample 1)                   extracted core                signoff/meltot.toml  met
zin_10meg                     max 50 ohm       34.77      46.17 (ss_hot)                    extracted core                signoff/meltot.toml  met
rgc_phase_margin              min 45 deg       84.87      81.84 (ff_hot)                    extracted core                signoff/meltot.toml  met
powerup                       max 20 us        11         14.75 (ss_cold)                   extracted core                signoff/meltot.toml  met
tot_inl_low                   max 3 %          0.3094     0.4886 (ff_cold)                  extracted core                signoff/meltot.toml  met
tot_inl_high                  max 3 %          0.352      0.444 (ff_hot)                    extracted core                signoff/meltot.toml  met
range_ratio                   min 7.4 max 8.6  7.682      7.506 (ff_hot)                    extracted core                signoff/meltot.toml  met
dac_monotonic                 min 1            (samples)  1 (tt sample 1)                   extracted core                signoff/meltot.toml  met
dac_dnl                       min -0.9 LSB     (samples)  -0.1348 (tt sample 5)             extracted core                signoff/meltot.toml  met
dac_span                      min 0.5 V        (samples)  0.5536 (tt sample 11)             extracted core                signoff/meltot.toml  met
power                         max 6 mW         4.092      4.092 (tt)                        extracted core                signoff/meltot.toml  met
model_tot_8pc_low             max 3 %          0.1601     1.153 (ff_cold)                   model against extracted core  signoff/meltot.toml  met
model_tot_8pc_high            max 3 %          1.084      2.665 (ff_hot)                    model against extracted core  signoff/meltot.toml  met
holder_residual               max 7 nA         1.634      2.725 (ff_hot)                    extracted core                signoff/meltot.toml  met
energy_decision_mismatch      min 1            (samples)  1 (tt sample 1)                   extracted core                signoff/meltot.toml  met
energy_decision               min 1            1          1 (tt)                            extracted core                signoff/meltot.toml  met
clamp_step_overshoot          max 20 %         8.607      10.45 (ff_hot)                    extracted core                signoff/meltot.toml  met
holder_step_overshoot         max 20 %         0          0 (tt)                            extracted core                signoff/meltot.toml  met
timing_holder_step_overshoot  max 20 %         0          0 (tt)                            extracted core                signoff/meltot.toml  met
timing_idle_drift             max 12 mV        7.332      7.332 (tt)                        extracted core                signoff/meltot.toml  met
input_headroom_mismatch       min 0 mV         (samples)  241.6 (tt sample 5)               extracted core                signoff/meltot.toml  met
dac_span_corners              min 0.5 V        0.5932     0.5155 (ff_cold)                  extracted core                signoff/meltot.toml  met
energy_cascode_loop           min 45 deg       72.7       71.48 (ss_cold)                   extracted core                signoff/meltot.toml  met
vint_conductance              max 50 nS        no value   no value                                                        signoff/meltot.toml  no value in the run
input_headroom                min 0 mV         282        20.01 (ss_hot)                    extracted core                signoff/meltot.toml  met
model_zin_10meg               max 3 %          0.362      0.7694 (ss_cold)                  model against extracted core  signoff/meltot.toml  met
model_delay_1px               max 250 ps       12.86      167.7 (ss_hot)                    model against extracted core  signoff/meltot.toml  met
model_delay_10px              max 100 ps       18.94      71.73 (ss_hot)                    model against extracted core  signoff/meltot.toml  met
disc_offset_3sigma            max 6 mV         (samples)  5.207 (tt, 3sigma of 30 samples)  extracted layout              signoff/core.toml    met
disc_hysteresis               min 2 max 5 mV   2.87       2.437 (ss_cold)                   extracted layout              signoff/core.toml    met
input_stage_zin_10meg         max 50 ohm       33.32      44.25 (ff_hot)                    extracted layout              signoff/core.toml    met
============================  ===============  =========  ================================  ============================  ===================  ===================

.. end of generated: figures

5.2 Transfers at tt
-------------------

The ToT and DAC transfers at tt are read from the waveform files that the tot
and dac benches wrote, by the same measurements as the benches' own figures.

.. generated: transfers

Generated by ``make datasheet``. Rerun it rather than edit this block.

From the tot and dac benches at tt, run R8, the .ci/run of commit eab865d (its
jitter bench gave no value), written at commit 28dbbc1 with uncommitted
changes. Extracted core.

==============================  ======
Figure at tt                    Value
==============================  ======
ToT slope, low range (us/pC)    0.5488
ToT slope, high range (us/pC)   0.0714
ToT at 16 pC, low range (us)    8.916
ToT at 128 pC, high range (us)  9.240
ToT INL, low range (%)          0.309
ToT INL, high range (%)         0.352
Slope ratio                     7.682
Input terminal at code 0 (V)    0.7248
Input terminal at code 63 (V)   1.3180
DAC LSB (mV)                    9.416
DAC DNL, lowest (LSB)           -0.012
==============================  ======

.. end of generated: transfers

5.3 Model against the channel
-----------------------------

The model bench runs the channel at each corner beside the behavioural model.
The table gives both at tt.

.. generated: model

Generated by ``make datasheet``. Rerun it rather than edit this block.

From the model bench at tt, run R8, the .ci/run of commit eab865d (its jitter
bench gave no value), written at commit 28dbbc1 with uncommitted changes.

============================  =====  ========================
Figure at tt                  Model  Channel (extracted core)
============================  =====  ========================
Zin at 10 MHz (Ohm)           25.67  25.57
80 fC level at vt (mV)        14.74  14.98
t_out delay, 1 pixel (ns)     3.209  3.221
t_out delay, 10 pixels (ns)   1.662  1.643
ToT at 8 pC, low range (us)   4.541  4.548
ToT at 8 pC, high range (us)  0.675  0.682
============================  =====  ========================

.. end of generated: model

6 Plots
=======

Each plot below is drawn by ``make datasheet`` unless its text names another
command, and names its run in its lower left corner.

6.1 Input impedance
-------------------

``doc/datasheet_zin.png`` plots the magnitude of the input impedance from the
AC run of the input blocks in the model bench at tt (code 32, extracted input
stage, SiPM network attached).

.. image:: datasheet_zin.png

6.2 Timing edge delay
---------------------

``doc/datasheet_delay.png`` plots the time from the avalanche until ``vt``
reaches the threshold of the 80 fC level, on the model at tt, with the delay
of ``t_out`` from the model and from the channel at one and ten pixels.

.. image:: datasheet_delay.png

6.3 ToT against charge
----------------------

``doc/datasheet_tot.png`` plots the tot bench's seven charges in each range at
tt (extracted core), with the fitted line and the residuals over the ToT at
the largest charge. ``doc/model_tot_sweep.png``, drawn by ``make sweeps``,
plots the model over 200 charges a range at every corner.

.. image:: datasheet_tot.png

.. image:: model_tot_sweep.png

6.4 DAC transfer
----------------

``doc/datasheet_dac.png`` plots the input terminal voltage over the 64 DAC
codes from the dac bench at tt (extracted core, no mismatch).

.. image:: datasheet_dac.png

6.5 Layout of the core
----------------------

The drawn blocks are plotted by ``make layout-png`` into
``doc/input_stage_layout.png`` and ``doc/timing_disc_layout.png``.

.. image:: input_stage_layout.png

.. image:: timing_disc_layout.png

6.6 Pulse-height spectrum
-------------------------

``doc/model_spectrum.png``, drawn by ``make sweeps``, plots a photopeak of
20000 events through the high range of the behavioural model at tt, with each
event's charge before and after the trip through ToT. The table gives its
figures, read from ``doc/model_sweeps.rst``.

.. generated: photopeak

Generated by ``make datasheet``. Rerun it rather than edit this block.

From ``make sweeps``, commit f426a39, at tt. Behavioural model.

==========================================  =========
Figure                                      Value
==========================================  =========
Photopeak charge in, mean                   114.23 pC
Photopeak charge back from ToT, mean        114.01 pC
Spread in, sigma over mean                  3.73 %
Spread back from ToT, sigma over mean       3.69 %
Spread from photoelectron statistics alone  3.76 %
ToT at the photopeak, median                8.168 us
Events outside the high range               17
==========================================  =========

.. end of generated: photopeak

.. image:: model_spectrum.png
