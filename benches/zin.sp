* meltot bench: input impedance at 10 MHz, codes 0, 32 and 63
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/meltot_channel.spice
.include sipm.spice
.include fixture.spice
.include harness.spice

.param vdd=1.8 code=32 range_level=0 threshold=0 settled=1
.param level_run=1

xlevel  cathode fired meltot_fire_once n={0.5*level_run} t0=0.2u

* test current beside the SiPM; vinput measures what enters the pin
itest   0 anode dc 0 ac 1

.control
* level of 80 fC
tran 0.05n 0.45u 0 1n
meas tran vt_level min v(xchan.vt) from=0.2u to=0.4u
alterparam threshold = $&vt_level
alterparam level_run = 0

foreach level 0 32 63
  alterparam code = $level
  reset
  op
  let in_v = v(in)
  if $level = 0
    let in_code0_v = in_v
    print in_code0_v
  end
  if $level = 63
    let in_code63_v = in_v
    let headroom_code63_mv = (v(vdd) - 0.2 - in_v)*1e3
    print in_code63_v headroom_code63_mv
  end
  ac lin 1 10meg 10meg
  let zin_10meg_ohm = mag(v(in)/i(vinput))
  print zin_10meg_ohm
end
.endc
.end
