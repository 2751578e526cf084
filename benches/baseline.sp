* meltot bench: baseline holder's idle residual, codes 0, 32, 63, both ranges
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

* The residual is the clamp's idle current less the return current, taken
* from a transient that starts at the operating point, so a wrong operating
* point shows as drift.
foreach selected 0 1
  foreach level 0 32 63
    alterparam range_level = $selected
    alterparam code = $level
    reset
    save @m.xchan.xepath.xmclamp.msky130_fd_pr__nfet_01v8[id] @m.xchan.xepath.xmretc.msky130_fd_pr__pfet_01v8_lvt[id]
    tran 10n 6u 0 20n
    meas tran clamp_a avg @m.xchan.xepath.xmclamp.msky130_fd_pr__nfet_01v8[id] from=5u to=6u
    meas tran return_a avg @m.xchan.xepath.xmretc.msky130_fd_pr__pfet_01v8_lvt[id] from=5u to=6u
    let residual_na = abs(clamp_a - abs(return_a))*1e9
    let return_na = abs(return_a)*1e9
    print residual_na return_na
  end
end
.endc
.end
