* meltot bench: timing jitter estimate at one and two fired pixels
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/meltot_channel.spice
.include sipm.spice
.include fixture.spice
.include harness.spice

.param vdd=1.8 code=32 range_level=0 threshold=0 settled=1
.param level_run=1

* 80 fC for the level, then 160 fC and 320 fC for the slope at it
xlevel  cathode fired meltot_fire_once n={0.5*level_run}   t0=2u
xone    cathode fired meltot_fire_once n={1*(1-level_run)} t0=2u
xtwo    cathode fired meltot_fire_once n={2*(1-level_run)} t0=4u
* marker for the post-processing, through 0.5 V at each avalanche
vmark   mark 0 pwl(0 0 1.9995u 0 2.0005u 1 2.1u 1 2.101u 0 3.9995u 0 4.0005u 1 4.1u 1 4.101u 0)
rmark   mark 0 1meg
* Breakpoints every 10 ps for 4 ns from each avalanche, so that the edge is
* sampled finely where the slope at the level is read.
vtick   tick 0 pulse(0 1 1.9998u 10p 10p 10p 40p 100)
rtick   tick 0 1meg
vtock   tock 0 pulse(0 1 3.9998u 10p 10p 10p 40p 100)
rtock   tock 0 1meg

* noise input: no signal, only a node for the analysis to name
inoise  0 anode dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* level of 80 fC
tran 0.05n 2.5u 0 1n
wrdata jitter_level.txt v(xchan.vt) v(mark)
meas tran vt_level min v(xchan.vt) from=2u to=2.2u
alterparam threshold = $&vt_level
alterparam level_run = 0
reset

* noise at the discriminator input, 10 kHz to 10 GHz
noise v(xchan.vt) inoise dec 20 10k 10G
setplot noise1
wrdata jitter_noise.txt onoise_spectrum

* slope at the level for one and two pixels
reset
tran 0.01n 5u 0 0.5n
wrdata jitter_slope.txt v(xchan.vt) v(mark)
.endc
.end
