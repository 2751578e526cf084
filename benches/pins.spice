* ==============================================================================
* pins.spice  Supply, bias current and pin drivers
* ==============================================================================
* Decks set the parameters code, range_level, threshold and settled; the supply
* is the corner's vdd times supply_scale (1 unless a deck sweeps it). With
* settled=0 the supply, bias current and thresholds ramp up from 0 in 1 us.
* Pins are driven through 1 kOhm.

.param supply_scale=1
.param supply={vdd*supply_scale}

* ------------------------------------------------------------------------------
* Supply, bias current and thresholds
* ------------------------------------------------------------------------------
vdd     vdd      0        pwl(0 {supply*settled}          1u {supply})
ibias   vdd      ibias    pwl(0 {10u*settled}          1u 10u)
vtht    tht_src  0        pwl(0 {threshold*settled}    1u {threshold})
rtht    tht_src  vth_t    1k
vthe    the_src  0        pwl(0 {(supply-0.3)*settled}    1u {supply-0.3})
rthe    the_src  vth_e    1k

* ------------------------------------------------------------------------------
* Range and DAC code pins
* ------------------------------------------------------------------------------
vrange  rng_src  0        pwl(0 {supply*range_level*settled} 1u {supply*range_level})
rrange  rng_src  range    1k
vcode0  c0_src   0        pwl(0 {supply*settled*(floor(code/1)-2*floor(code/2))} 1u {supply*(floor(code/1)-2*floor(code/2))})
vcode1  c1_src   0        pwl(0 {supply*settled*(floor(code/2)-2*floor(code/4))} 1u {supply*(floor(code/2)-2*floor(code/4))})
vcode2  c2_src   0        pwl(0 {supply*settled*(floor(code/4)-2*floor(code/8))} 1u {supply*(floor(code/4)-2*floor(code/8))})
vcode3  c3_src   0        pwl(0 {supply*settled*(floor(code/8)-2*floor(code/16))} 1u {supply*(floor(code/8)-2*floor(code/16))})
vcode4  c4_src   0        pwl(0 {supply*settled*(floor(code/16)-2*floor(code/32))} 1u {supply*(floor(code/16)-2*floor(code/32))})
vcode5  c5_src   0        pwl(0 {supply*settled*(floor(code/32)-2*floor(code/64))} 1u {supply*(floor(code/32)-2*floor(code/64))})
rcode0  c0_src   dac0     1k
rcode1  c1_src   dac1     1k
rcode2  c2_src   dac2     1k
rcode3  c3_src   dac3     1k
rcode4  c4_src   dac4     1k
rcode5  c5_src   dac5     1k

