* meltot bench: timing jitter estimate at one and two fired pixels
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/meltot_channel.spice
.include sipm.spice
.include fixture.spice
.include harness.spice

.param vdd=1.8 code=32 range_level=0 threshold=0 settled=0
.param level_run=1

* 80 fC for the level, then 160 fC and 320 fC for the slope at it
xlevel  cathode fired meltot_fire_once n={0.5*level_run}   t0=32u
xone    cathode fired meltot_fire_once n={1*(1-level_run)} t0=32u
xtwo    cathode fired meltot_fire_once n={2*(1-level_run)} t0=34u
* marker for the post-processing, through 0.5 V at each avalanche
vmark   mark 0 pwl(0 0 31.9995u 0 32.0005u 1 32.1u 1 32.101u 0 33.9995u 0 34.0005u 1 34.1u 1 34.101u 0)
rmark   mark 0 1meg
* Breakpoints every 10 ps for 4 ns from each avalanche, so that the edge is
* sampled finely where the slope at the level is read.
vtick   tick 0 pulse(0 1 31.9998u 10p 10p 10p 40p 100)
rtick   tick 0 1meg
vtock   tock 0 pulse(0 1 33.9998u 10p 10p 10p 40p 100)
rtock   tock 0 1meg

* noise input: no signal, only a node for the analysis to name
inoise  0 anode dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* level of 80 fC
tran 0.05n 32.5u 0 1n
wrdata jitter_level.txt v(xchan.vt) v(mark)
meas tran vt_level min v(xchan.vt) from=32u to=32.2u
* The noise runs at the operating point with vth_t 50 mV under the level, so
* that the comparator rests firmly off: with vth_t at the level the operating
* point at ss_cold falls back to a transient that does not end.
set level_value = $&vt_level
let noise_threshold = vt_level - 0.05
alterparam threshold = $&noise_threshold
alterparam level_run = 0
alterparam settled = 1
reset

* noise at the discriminator input, 10 kHz to 10 GHz
noise v(xchan.vt) inoise dec 20 10k 10G
setplot noise1
wrdata jitter_noise.txt onoise_spectrum

* slope at the level for one and two pixels, after power-up
alterparam threshold = $level_value
alterparam settled = 0
reset
tran 0.01n 35u 0 0.5n
wrdata jitter_slope.txt v(xchan.vt) v(mark)
.endc
.end
