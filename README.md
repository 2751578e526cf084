# meltot

meltot is one SiPM readout channel for a time-of-flight PET module chip on
SKY130. From one SiPM charge pulse it gives a timing edge on `t_out` and an
energy pulse on `e_out` whose width grows linearly with charge (linearized
time-over-threshold), in two ranges. It is hand-written SPICE on the kit's
1.8 V MOS devices, `cap_mim_m3_1` and `res_high_po`, for 1.62 to 1.98 V and
-20 to 85 C.

```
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
```

## 1 Design

The SiPM anode is bonded to `in`. A low-Vt PMOS common gate in its own well,
in moderate inversion at 600 uA, holds `in` at the level set by the
overvoltage DAC through a two-stage booster (regulated common gate) and
passes the avalanche current to an NMOS mirror. The booster's PMOS output
stage reaches from 0.12 V to vdd - 0.2 V, which the common gate's gate needs
over the whole DAC window, and its resistor load keeps the booster's noise
off the timing node. The DAC's code-0 level is a replica of the mirror master
plus 0.13 V, so the window starts where the common gate needs room above its
drain. A 1:1 copy gives the timing node `vt`, whose idle level a slow loop
holds at a ground-referred, temperature-flat reference. The timing
discriminator fires `t_out` when `vt` falls below `vth_t`. The input stage
and the timing discriminator are drawn (`layout/draw_core.py`), and every
channel bench simulates them from their extraction.

A cascoded copy of 1/8 (range 0) or 1/64 (range 1) pulls the 2.5 pF
integrator `vint` down from its baseline, and a constant return current of
about 0.17 uA brings it back, so `vint` stays below the baseline for a time
proportional to charge. An active clamp holds `vint` at the `vth_e` pin at
idle, and the energy discriminator compares the clamp's own gate with a
replica at half the return current, so `e_out` is high exactly while the
clamp is released. A slow baseline holder nulls the copy's idle current,
which moves with the DAC code, supply and temperature, so that only the
return current discharges the integrator. The holder is switched by the
clamp's release rather than by `e_out`, and keeps a small trickle while the
clamp is released, so that no state with `e_out` high is a DC solution.

The pins are listed in the table below, in the order of the top cell
`meltot_channel`.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| in | analog in | SiPM anode; signal current flows into the pin |
| ibias | bias in | 10 uA reference current into the pin |
| vth_t | analog in | timing threshold, set at the 80 fC level below idle `vt` at the operating supply and temperature |
| vth_e | analog in | integrator baseline and energy threshold (vdd - 0.3 V in the benches) |
| range | digital in | 0: 0.16 to 16 pC; 1: 1.28 to 128 pC |
| dac0 ... dac5 | digital in | overvoltage trim code, dac5 the MSB |
| t_out | digital out | timing edge, rising on the avalanche |
| e_out | digital out | energy pulse, width proportional to charge |

## 2 Results

The first table gives each row of the specification's limits and then the
project's own rows, with the figure at tt and the worst figure over the five
corners (or the mismatch samples). The figures come from run R8, the
`.ci/run` of commit eab865d on a clean clone with an empty HOME, simulated
with ngspice on the sky130A models. It took 62 min wall on 8 cores shared
with other simulations (295 CPU-minutes of user time). Run R8 ended in
SIGNOFF FAIL for `signoff/meltot.toml`: its jitter bench gave no value,
because the bench's level run had been moved to 0.2 us while its
post-processing still looked for the half pixel at 2 us. The jitter bench is
back at 2 us, as in run R5 (design notes 4.12), and its two rows below come
from `signoff sim signoff/meltot.toml jitter --samples 0` at each corner on
the final commit instead. In the view column, "extracted core" means that
the bench ran the input stage and the timing discriminator from their
extracted layout (capacitance only) and the other blocks from their
schematic, with the channel's estimated wire loads between them. The model
rows compare the behavioural model with the transistor channel at the same
corner. The jitter figures are estimates from `.noise` at `vt` over the
slope at the 80 fC level. The tables are generated from the run's
`build/signoff/*/spec/values.csv` by `python3 -m meltot.report`.

The datasheet, `doc/datasheet.rst`, lists every figure with its source and
plots the channel's transfers, drawn by `make datasheet` from the last
sign-off run and the output of `make sweeps`.

| Row | Limit | tt | Worst (where) | View | Bench | Status |
|---|---|---|---|---|---|---|
| function_typical | min 1 | 1 | 1 (tt) | extracted core | channel | met |
| function_corners | min 1 | 1 | 1 (tt) | extracted core | channel | met |
| jitter_160fc | max 100 ps | | | | jitter | not in the run's values (a run gave no value) |
| jitter_320fc | max 50 ps | | | | jitter | not in the run's values (a run gave no value) |
| fires_160fc | min 1 max 1 | 1 | 1 (tt) | extracted core | discrimination | met |
| silent_40fc | max 0 | 0 | 0 (tt) | extracted core | discrimination | met |
| discrimination_mismatch | min 1 |  | 1 (tt sample 1) | extracted core | discrimination | met |
| zin_10meg | max 50 ohm | 34.77 | 46.17 (ss_hot) | extracted core | zin | met |
| rgc_phase_margin | min 45 deg | 84.87 | 81.84 (ff_hot) | extracted core | stability | met |
| powerup | max 20 us | 11 | 14.75 (ss_cold) | extracted core | powerup | met |
| tot_inl_low | max 3 % | 0.3094 | 0.4886 (ff_cold) | extracted core | tot | met |
| tot_inl_high | max 3 % | 0.352 | 0.444 (ff_hot) | extracted core | tot | met |
| range_ratio | min 7.4 max 8.6 | 7.682 | 7.506 (ff_hot) | extracted core | tot | met |
| dac_monotonic | min 1 |  | 1 (tt sample 1) | extracted core | dac | met |
| dac_dnl | min -0.9 LSB |  | -0.1348 (tt sample 5) | extracted core | dac | met |
| dac_span | min 0.5 V |  | 0.5536 (tt sample 11) | extracted core | dac | met |
| power | max 6 mW | 4.092 | 4.092 (tt) | extracted core | power | met |
| model_tot_8pc_low | max 3 % | 0.1601 | 1.153 (ff_cold) | extracted core | model | met |
| model_tot_8pc_high | max 3 % | 1.084 | 2.665 (ff_hot) | extracted core | model | met |
| holder_residual | max 7 nA | 1.634 | 2.725 (ff_hot) | extracted core | baseline | met |
| energy_decision_mismatch | min 1 |  | 1 (tt sample 1) | extracted core | energy | met |
| energy_decision | min 1 | 1 | 1 (tt) | extracted core | energy | met |
| clamp_step_overshoot | max 20 % | 8.607 | 10.45 (ff_hot) | extracted core | loops | met |
| holder_step_overshoot | max 20 % | 0 | 0 (tt) | extracted core | loops | met |
| timing_holder_step_overshoot | max 20 % | 0 | 0 (tt) | extracted core | loops | met |
| timing_idle_drift | max 12 mV | 7.332 | 7.332 (tt) | extracted core | threshold | met |
| input_headroom_mismatch | min 0 mV |  | 241.6 (tt sample 5) | extracted core | zin | met |
| dac_span_corners | min 0.5 V | 0.5932 | 0.5155 (ff_cold) | extracted core | dac | met |
| energy_cascode_loop | min 45 deg | 72.7 | 71.48 (ss_cold) | extracted core | cascode | met |
| vint_conductance | max 50 nS | | | | vint | not in the run's values (a run gave no value) |
| input_headroom | min 0 mV | 282 | 20.01 (ss_hot) | extracted core | zin | met |
| model_zin_10meg | max 3 % | 0.362 | 0.7694 (ss_cold) | extracted core | model | met |
| model_delay_1px | max 250 ps | 12.86 | 167.7 (ss_hot) | extracted core | model | met |
| model_delay_10px | max 100 ps | 18.94 | 71.73 (ss_hot) | extracted core | model | met |

The jitter rows, from `signoff sim signoff/meltot.toml jitter --corner C
--samples 0` of the final bench at each corner (extracted core):

| Row | Limit | tt | Worst (where) | View | Bench | Status |
|---|---|---|---|---|---|---|
| jitter_160fc | max 100 ps | 59.98 | 73.38 (ss_hot) | extracted core | jitter | met |
| jitter_320fc | max 50 ps | 34.48 | 43.80 (ss_hot) | extracted core | jitter | met (stretch) |

The sign-off command leaves a row out of its values when one of its runs
gives no value. In run R8 the vint bench gave no value at ss_hot, where
`vint` stops at 0.443 V (its logs under `build/signoff/meltot/spec/vint/`);
the row stands in `signoff/pending` after three recorded attempts.

The drawn blocks are signed off alone in `signoff/core.toml`, where run R8
found no DRC error (KLayout's deck and Magic), an LVS match for both cells,
the rows below and the planted layout fault caught. It ended SIGNOFF PASS.

| Row | Limit | tt | Worst (where) | View | Bench | Status |
|---|---|---|---|---|---|---|
| disc_offset_3sigma | max 6 mV |  | 5.207 (tt, 3sigma of 30 samples) | extracted | trip | met |
| disc_hysteresis | min 2 max 5 mV | 2.87 | 2.437 (ss_cold) | extracted | trip | met |
| input_stage_zin_10meg | max 50 ohm | 33.32 | 44.25 (ff_hot) | extracted | input | met |

Each row that is missed, and each part that is not finished, stands in
`signoff/pending` with its reason. The pending list also holds three cases
found at crossed corners outside the sign-off corners (design notes,
section 6), the range ratio under mismatch, which is not built yet, and the
blind time of `e_out` after a live range change or DAC step (design notes
3.23).

## 3 Use

The project needs these tools on the machine: ngspice 45, the sky130A kit
under `$PDK_ROOT`, Magic and netgen, KLayout's Python module (`$PYTHON_EXE`,
or the `klayout` package from PyPI), Python 3.11 with the packages of
`requirements.txt`, and `signoff`, the sign-off command installed on the
machine (`signoff help`). Only a run that ends in SIGNOFF PASS is signed off.
Until then a run ends in SIGNOFF OPEN, and every open item stands in
`signoff/pending`.

```
make sim        # one pixel and one 8 pC pulse at tt: prints the timing edge and ToT
make live       # blind time of e_out after live range and DAC changes, tt and ss_cold (outside CI)
make layout     # GDS of the drawn core under build/layout (never committed)
make layout-png # the layout plots in doc/
make sweeps     # the model's ToT over 200 charges a range and a photopeak, every corner, into doc/
make datasheet  # doc/datasheet.rst's tables and plots from build/signoff and make sweeps
make check      # unit tests, the layout, then signoff run on every configuration in signoff/
```

`make sweeps` runs the model bench at every corner and is not part of
`make check`. It writes `doc/model_sweeps.rst`, which names the run that made
it and lists any corner that failed, and the plots `doc/model_tot_sweep.png`
and `doc/model_spectrum.png`.

`.ci/run` installs what the project uses and runs `make check`, then prints
`signoff/pending`. Run R5 took 34 minutes 7 seconds on 8 cores alone on the
machine (258 core-minutes). Run R8, with the behavioural model's bench and
its planted fault added, took 62 minutes on 8 cores shared with other
simulations, 295 CPU-minutes of user time, against the 30 minutes planned
for CI on 8 cores; `signoff/pending` holds that line.

## 4 Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit per block, and the top cell `meltot_channel` |
| layout/ | `draw_core.py`, the klayout.db script that draws the input stage and the timing discriminator |
| benches/ | ngspice benches, the SiPM model and the fixtures around the channel |
| meltot/ | waveform measurements, the figures each bench prints after its run, the behavioural model (`model.py`), its bench and sweeps, the README table |
| signoff/ | sign-off configurations (`meltot.toml` for the channel, `core.toml` for the drawn blocks), the locked limits and the pending list |
| tests/ | unit tests of the measurements and of the SiPM fixture; planted faults |
| doc/ | datasheet and its plots, design review table, design notes, the model's sweeps and their plots, layout plots; `attempts/` holds the records of the attempts at rows still missed |

The layout plots are `doc/timing_disc_layout.png` and `doc/input_stage_layout.png`,
drawn by `make layout-png` (`layout/draw_core.py --png`).
