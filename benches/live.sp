* meltot bench: e_out after a live range change or DAC code step
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/meltot_channel.spice
.include sipm.spice
.include fixture.spice

.param vdd=1.8 threshold=0 live_case=1 reference_run=0 level_run=1

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* 1: range 0 to 1 at code 32      2: range 1 to 0 at code 32
* 3: code 0 to 63 in range 0      4: code 63 to 0 in range 0
* 5: code 0 to 63 in range 1      6: code 63 to 0 in range 1
.param range_from = {live_case == 2 ? 1 : (live_case >= 5 ? 1 : 0)}
.param range_to   = {live_case == 1 ? 1 : (live_case >= 5 ? 1 : 0)}
.param code_from  = {live_case <= 2 ? 32 : (live_case == 4 || live_case == 6 ? 63 : 0)}
.param code_to    = {live_case <= 2 ? 32 : (live_case == 4 || live_case == 6 ? 0 : 63)}

* The reference run holds the new state from the operating point.
.param range_start = {reference_run ? range_to : range_from}
.param code_start  = {reference_run ? code_to : code_from}

* ------------------------------------------------------------------------------
* Timeline
* ------------------------------------------------------------------------------
* One charge every 4 us from 2 us, the pins change 2 us after the fourth,
* and the run goes on for live_span. The last charge is at 766 us. From
* range 1 to range 0 only the watchdog lifts the holder, so that case runs
* for 748 us.
.param first=2u period=4u change_at=16u
.param live_span = {live_case == 2 ? 748u : 124u}
.param supply={vdd}

* ------------------------------------------------------------------------------
* Supply, bias current, thresholds and pins
* ------------------------------------------------------------------------------
* As pins.spice with settled=1, except that range and code change at
* change_at with a 1 ns edge.
vdd     vdd      0        {supply}
ibias   vdd      ibias    10u
vtht    tht_src  0        {threshold}
rtht    tht_src  vth_t    1k
vthe    the_src  0        {supply-0.3}
rthe    the_src  vth_e    1k

vrange  rng_src  0        pwl(0 {supply*range_start} {change_at} {supply*range_start} {change_at+1n} {supply*range_to})
rrange  rng_src  range    1k
vcode0  c0_src   0        pwl(0 {supply*(floor(code_start/1)-2*floor(code_start/2))}   {change_at} {supply*(floor(code_start/1)-2*floor(code_start/2))}   {change_at+1n} {supply*(floor(code_to/1)-2*floor(code_to/2))})
vcode1  c1_src   0        pwl(0 {supply*(floor(code_start/2)-2*floor(code_start/4))}   {change_at} {supply*(floor(code_start/2)-2*floor(code_start/4))}   {change_at+1n} {supply*(floor(code_to/2)-2*floor(code_to/4))})
vcode2  c2_src   0        pwl(0 {supply*(floor(code_start/4)-2*floor(code_start/8))}   {change_at} {supply*(floor(code_start/4)-2*floor(code_start/8))}   {change_at+1n} {supply*(floor(code_to/4)-2*floor(code_to/8))})
vcode3  c3_src   0        pwl(0 {supply*(floor(code_start/8)-2*floor(code_start/16))}  {change_at} {supply*(floor(code_start/8)-2*floor(code_start/16))}  {change_at+1n} {supply*(floor(code_to/8)-2*floor(code_to/16))})
vcode4  c4_src   0        pwl(0 {supply*(floor(code_start/16)-2*floor(code_start/32))} {change_at} {supply*(floor(code_start/16)-2*floor(code_start/32))} {change_at+1n} {supply*(floor(code_to/16)-2*floor(code_to/32))})
vcode5  c5_src   0        pwl(0 {supply*(floor(code_start/32)-2*floor(code_start/64))} {change_at} {supply*(floor(code_start/32)-2*floor(code_start/64))} {change_at+1n} {supply*(floor(code_to/32)-2*floor(code_to/64))})
rcode0  c0_src   dac0     1k
rcode1  c1_src   dac1     1k
rcode2  c2_src   dac2     1k
rcode3  c3_src   dac3     1k
rcode4  c4_src   dac4     1k
rcode5  c5_src   dac5     1k

* ------------------------------------------------------------------------------
* Channel, its output loads and the SiPM
* ------------------------------------------------------------------------------
xchan   vdd 0 in ibias vth_t vth_e range dac0 dac1 dac2 dac3 dac4 dac5 t_out e_out meltot_channel
xtload  t_out vdd 0 meltot_output_load
xeload  e_out vdd 0 meltot_output_load

xsipm   anode    cathode  fired meltot_sipm nfired=1
vcath   cathode  0        31.81
vinput  anode    in       0

* ------------------------------------------------------------------------------
* Charges
* ------------------------------------------------------------------------------
* Each slot fires one pixel at once in range 0 and eight LYSO pixels in
* range 1, as the pins stand at its time. Breakpoints every 1 ns over the
* arrival and over the fall of the settled ToT hold each ToT to well under
* 1 %. The reference run centres the fall window of the live run on its own
* fall, so a ToT outside that window is more than 2 % off even when its edge
* is read in a coarse step.
.param fall_from=0.05u fall_span=0.4u

.subckt live_slot cathode fired t0=2u
.param slot_range = {t0 < change_at ? range_start : range_to}
xonce   cathode fired meltot_fire_once n={(1-slot_range)*(1-level_run)} t0={t0}
xlyso   cathode fired meltot_fire_lyso n={8*slot_range*(1-level_run)}   t0={t0}
vtick   tick    0     pulse(0 1 {t0-20n}      1n 1n 1n 4n 20)
vfall   fall    0     pulse(0 1 {t0+fall_from} 1n 1n 1n 4n {fall_span/4n})
rtick   tick    0     1meg
rfall   fall    0     1meg
.ends live_slot

.subckt live_four cathode fired t0=2u
xslot0  cathode fired live_slot t0={t0}
xslot1  cathode fired live_slot t0={t0+period}
xslot2  cathode fired live_slot t0={t0+2*period}
xslot3  cathode fired live_slot t0={t0+3*period}
.ends live_four

.subckt live_sixteen cathode fired t0=2u
xfour0  cathode fired live_four t0={t0}
xfour1  cathode fired live_four t0={t0+4*period}
xfour2  cathode fired live_four t0={t0+8*period}
xfour3  cathode fired live_four t0={t0+12*period}
.ends live_sixteen

xlevel  cathode fired meltot_fire_once n={0.5*level_run} t0=2u

xtrain0  cathode fired live_sixteen t0={first}
xtrain1  cathode fired live_sixteen t0={first+16*period}
xtrain2  cathode fired live_sixteen t0={first+32*period}
xtrain3  cathode fired live_sixteen t0={first+48*period}
xtrain4  cathode fired live_sixteen t0={first+64*period}
xtrain5  cathode fired live_sixteen t0={first+80*period}
xtrain6  cathode fired live_sixteen t0={first+96*period}
xtrain7  cathode fired live_sixteen t0={first+112*period}
xtrain8  cathode fired live_sixteen t0={first+128*period}
xtrain9  cathode fired live_sixteen t0={first+144*period}
xtrain10 cathode fired live_sixteen t0={first+160*period}
xtrain11 cathode fired live_sixteen t0={first+176*period}

* markers for the post-processing: each slot, and the change
vmark   mark     0        pulse(0 1 {first-0.5n} 1n 1n 0.1u {period})
rmark   mark     0        1meg
vmoved  moved    0        pwl(0 0 {change_at} 0 {change_at+1n} 1)
rmoved  moved    0        1meg

* run length for the control section
vstop   runend   0        {change_at+live_span}
rstop   runend   0        1meg

.save v(vdd) v(runend) v(e_out) v(in) v(mark) v(moved) v(xchan.vt) v(xchan.vint) v(xchan.dsense)
+     v(xchan.xepath.hold) v(xchan.ncas) v(xchan.xepath.wd)

.control
set wr_singlescale
set wr_vecnames

* level of 80 fC
tran 0.05n 2.5u 0 1n
meas tran vt_level min v(xchan.vt) from=2u to=2.2u
alterparam threshold = $&vt_level
alterparam level_run = 0

* ------------------------------------------------------------------------------
* Settled ToT of the new state, from its operating point
* ------------------------------------------------------------------------------
alterparam reference_run = 1
reset
tran 1n 19u 0 20n
wrdata live_reference.txt v(e_out) v(mark)
let half_v = 0.5*v(vdd)[length(v(vdd))-1]
set half = "$&half_v"

* A meas that finds no edge leaves its vector as set here.
let last_up = -1
let last_down = -1
meas tran last_up when v(e_out)=$half rise=1 td=14u
meas tran last_down when v(e_out)=$half fall=1 td=14u
let settled = last_down - last_up
let sound = (last_up gt 14u) and (settled gt 0)
let from_v = sound*(last_down - 14u - 0.15*settled) + (1 - sound)*0.05u
let span_v = sound*0.3*settled + (1 - sound)*0.4u
set from_text = "$&from_v"
set span_text = "$&span_v"
alterparam fall_from = $from_text
alterparam fall_span = $span_text

let stop_v = v(runend)[0]
set stop_text = "$&stop_v"

* ------------------------------------------------------------------------------
* Live change at 16 us
* ------------------------------------------------------------------------------
alterparam reference_run = 0
reset
tran 1n $stop_text 0 20n
wrdata live_change.txt v(e_out) v(in) v(mark) v(moved) v(xchan.vint) v(xchan.dsense) v(xchan.xepath.hold) v(xchan.ncas) v(xchan.xepath.wd)
.endc
.end
