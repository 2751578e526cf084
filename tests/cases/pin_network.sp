* pin_network.sp: the benches' SiPM on a hand-set pin network, for pin_network.txt
.include ../../benches/sipm.spice

* SiPM with one pixel fired, its avalanche current an AC source of 1 A
xsipm   anode cathode fired meltot_sipm nfired=1
vcath   cathode 0 0
vinput  anode in 0
iaval   cathode fired dc 0 ac 1

* pin network: 30 Ohm and 50 nH in series, 1 pF across
rpin    in  mid 30
lpin    mid 0   50n
cpin    in  0   1p

* the same network alone, driven by 1 A
itest   0 alone dc 0 ac 1
rpin2   alone mid2 30
lpin2   mid2 0 50n
cpin2   alone 0 1p

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 10G
let zin_re = real(v(alone))
let zin_im = imag(v(alone))
let pin_re = real(i(vinput))
let pin_im = imag(i(vinput))
wrdata pin_network.txt zin_re zin_im pin_re pin_im
.endc
.end
