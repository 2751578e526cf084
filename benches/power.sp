* meltot bench: idle power from the supply, bias current included
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/meltot_channel.spice
.include sipm.spice
.include fixture.spice
.include harness.spice

.param vdd=1.8 code=32 range_level=0 threshold=0 settled=1
.param level_run=1

xlevel  cathode fired meltot_fire_once n={0.5*level_run} t0=0.2u

.control
* level of 80 fC
tran 0.05n 0.45u 0 1n
meas tran vt_level min v(xchan.vt) from=0.2u to=0.4u
alterparam threshold = $&vt_level
alterparam level_run = 0
reset

* idle, 5 to 10 us from the operating point; the bias source hangs on vdd, so its power counts
tran 1n 10u 0 10n
meas tran supply_current avg i(vdd) from=5u to=10u
meas tran supply_volts   avg v(vdd) from=5u to=10u
let power_mw = -supply_current*supply_volts*1e3
print power_mw
.endc
.end
