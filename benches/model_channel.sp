* meltot model bench: the channel at 8 pC in each range, timing edges and Zin
.include model_setup.spice
.include sipm.spice
.include fixture.spice
.include harness.spice
.include model_channel_nodeset.spice

.param code=32 range_level=0 threshold=0 settled=1
.param level_pixels=0 timing_pixels=0 once_pixels=0 lyso_pixels=0

* ------------------------------------------------------------------------------
* Charges
* ------------------------------------------------------------------------------
* 80 fC for the level, one pixel and then ten for the timing edges, or the
* range's charge, from 5 ns
xlevel  cathode fired meltot_fire_once n={level_pixels}     t0=5n
xone    cathode fired meltot_fire_once n={timing_pixels}    t0=5n
xten    cathode fired meltot_fire_once n={10*timing_pixels} t0=45n
xonce   cathode fired meltot_fire_once n={once_pixels}      t0=5n
xlyso   cathode fired meltot_fire_lyso n={lyso_pixels}      t0=5n
itest   0 anode dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
alterparam threshold = $threshold
alterparam range_level = $range_level

* stage 1: level of 80 fC
if $stage = 1
  alterparam level_pixels = 0.5
  reset
  save v(xchan.vt)
  tran 0.05n 10n 0 0.05n
  wrdata model_level.txt v(xchan.vt)
end

* stage 2: timing edges of one and ten pixels at that level
if $stage = 2
  alterparam timing_pixels = 1
  reset
  save v(t_out) v(xchan.vt)
  tran 0.05n 52n 0 0.05n
  wrdata model_timing.txt v(t_out) v(xchan.vt)
end

* stage 3: the range's charge, until e_out falls
if $stage = 3
  alterparam once_pixels = $once_pixels
  alterparam lyso_pixels = $lyso_pixels
  reset
  save v(e_out) v(xchan.vint)
  stop when time > 200n when v(e_out) < $half
  tran 1n $window 0 2n
  wrdata model_tot_{$range_level}.txt v(e_out) v(xchan.vint)
end

* stage 4: input impedance at 10 MHz
if $stage = 4
  reset
  op
  ac lin 1 10meg 10meg
  let zin_10meg_ohm = mag(v(in)/i(vinput))
  print zin_10meg_ohm > model_zin.txt
end
.endc
.end
