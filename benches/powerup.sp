* meltot bench: power-up from a 1 us supply and bias ramp, with a probe charge in each range
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/meltot_channel.spice
.include sipm.spice
.include fixture.spice
.include harness.spice

.param vdd=1.8 code=32 range_level=1 threshold=0 settled=1
.param level_run=1 probe_run=0 later_run=0 probe_at=100u later_at=150u
* probe_at and later_at start past the 30 us idle run, so their breakpoints
* cost that run nothing

* ------------------------------------------------------------------------------
* Charges
* ------------------------------------------------------------------------------
* The probe is 80 LYSO pixels in the high range (12.8 pC) and 10 pixels fired
* at once in the low range (1.6 pC), the same 0.2 pC on the integrator. The
* later copy is fired once in each range, 50 us after the latest probe time.
xlevel  cathode fired meltot_fire_once n={0.5*level_run}                  t0=0.2u
xprobeh cathode fired meltot_fire_lyso n={80*probe_run*range_level}       t0={probe_at}
xprobel cathode fired meltot_fire_once n={10*probe_run*(1-range_level)}   t0={probe_at}
xlaterh cathode fired meltot_fire_lyso n={80*later_run*range_level}       t0={later_at}
xlaterl cathode fired meltot_fire_once n={10*later_run*(1-range_level)}   t0={later_at}

* Breakpoints every 1 ns over the arrival of each charge and over the fall of
* its ToT. Without them ngspice took e_out's edges in one 10 ns step and the
* ToT of the same charge moved by up to 1 % with the step pattern, the whole
* of the row's tolerance. The first trial of each range takes the fall window
* from 0.5 to 1.7 us; the later trials centre a window of 16 % on the later
* ToT, so a ToT outside the window is more than 1 % off even when its edge is
* read in a coarse step.
.param edge_from=0.5u edge_span=1.2u
vtick   tick   0 pulse(0 1 {probe_at-20n}              1n 1n 1n 4n 50)
vfall   fall   0 pulse(0 1 {probe_at+edge_from}        1n 1n 1n 4n {edge_span/4n})
vtock   tock   0 pulse(0 1 {later_at-20n}              1n 1n 1n 4n 50)
vlfall  lfall  0 pulse(0 1 {later_at+0.5u}             1n 1n 1n 4n 300)
rtick   tick   0 1meg
rfall   fall   0 1meg
rtock   tock   0 1meg
rlfall  lfall  0 1meg

.control
set wr_singlescale
set wr_vecnames

* level of 80 fC
tran 0.05n 0.45u 0 1n
meas tran vt_level min v(xchan.vt) from=0.2u to=0.4u
alterparam threshold = $&vt_level
alterparam level_run = 0
alterparam settled = 0

foreach range 1 0
  alterparam range_level = $range
  alterparam probe_run = 0
  alterparam later_run = 0
  alterparam probe_at = 100u
  alterparam later_at = 150u
  alterparam edge_from = 0.5u
  alterparam edge_span = 1.2u

  * everything from 0 V, no charge
  reset
  tran 1n 30u 0 20n
  if $range eq 1
    wrdata powerup_high.txt v(in) v(t_out) v(e_out) v(xchan.vint)
  else
    wrdata powerup_low.txt v(in) v(t_out) v(e_out) v(xchan.vint)
  end
  let half_v = 0.5*v(vdd)[length(v(vdd))-1]
  set half = "$&half_v"

  * ----------------------------------------------------------------------------
  * Probe search
  * ----------------------------------------------------------------------------
  * The earliest probe time whose ToT lies within 1 % of the later copy's is
  * found by bisection between 8 and 20 us to 0.5 us, so the time found is at
  * most 0.5 us late and never earlier than 8.4 us, about where the idle levels
  * settle. 20 us, the row's limit, is tried first, together with the later
  * copy at 70 us, whose ToT every trial is held to and whose length places the
  * fall windows of the trials after it. Each later trial stops 2 us after its
  * probe's ToT. Every ToT is written out and the post-processing judges the
  * 1 % again.
  setplot new
  set store = $curplot
  let probe_index = 0*vector(8)
  let probe_us = 0*vector(8)
  let tot_us = 0*vector(8)
  let later_us = 0*vector(8)
  let low = 8e-6
  let high = 20e-6
  let later_tot = 0
  let tries = 0
  let finished = 0
  alterparam probe_run = 1
  while finished eq 0
    if tries eq 0
      let at = high
      let later_at = high + 50e-6
      let stop = later_at + 3e-6
      alterparam later_run = 1
    else
      let at = (low + high)/2
      let later_at = 1
      let stop = at + 1.2*later_tot + 2e-6
      alterparam later_run = 0
    end
    set at_text = "$&at"
    set stop_text = "$&stop"
    set later_text = "$&later_at"
    set later_tot_text = "$&later_tot"
    set try_text = "$&tries"
    alterparam probe_at = $at_text
    alterparam later_at = $later_text
    reset
    tran 1n $stop_text 0 50n

    * A meas that finds no edge leaves its vector as set here.
    let first_up = -1
    let first_down = -1
    meas tran first_up when v(e_out)=$half rise=1 td=$at_text
    meas tran first_down when v(e_out)=$half fall=1 td=$at_text
    let first = first_down - first_up
    let first_sound = (first_up gt $at_text) and (first_down gt first_up)
    let later = $later_tot_text
    if $try_text eq 0
      let later_up = -1
      let later_down = -1
      meas tran later_up when v(e_out)=$half rise=1 td=$later_text
      meas tran later_down when v(e_out)=$half fall=1 td=$later_text
      let first_sound = first_sound and (first_down lt $later_text)
      let later_sound = (later_up gt $later_text) and (later_down gt later_up)
      let later = later_sound*(later_down - later_up)
      let edge_from_v = 0.92*later
      let edge_span_v = 0.16*later
      set edge_from_text = "$&edge_from_v"
      set edge_span_text = "$&edge_span_v"
    end
    let ratio = first/(later + 1e-12*(later eq 0))
    let within = first_sound and (later gt 0) and (abs(ratio - 1) le 0.01)
    let first_us = first_sound*first*1e6
    let later_us_now = later*1e6
    set first_text = "$&first_us"
    set later_text = "$&later"
    set later_us_text = "$&later_us_now"
    set within_text = "$&within"

    setplot $store
    let probe_index[tries] = tries + 1
    let probe_us[tries] = at*1e6
    let tot_us[tries] = $first_text
    let later_us[tries] = $later_us_text
    let later_tot = $later_text
    let within = $within_text
    if tries eq 0
      if within eq 0
        let finished = 1
      else
        alterparam edge_from = $edge_from_text
        alterparam edge_span = $edge_span_text
      end
    else
      if within eq 1
        let high = at
      else
        let low = at
      end
      if high - low lt 0.51e-6
        let finished = 1
      end
    end
    let tries = tries + 1
    if tries eq 8
      let finished = 1
    end
  end
  if $range eq 1
    wrdata powerup_probe_high.txt probe_us tot_us later_us
  else
    wrdata powerup_probe_low.txt probe_us tot_us later_us
  end
end
.endc
.end
