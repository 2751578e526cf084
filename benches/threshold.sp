* meltot bench: idle timing level against code, supply and temperature
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/meltot_channel.spice
.include sipm.spice
.include pins.spice

.param vdd=1.8 code=32 range_level=0 threshold=0 settled=1

* ------------------------------------------------------------------------------
* The blocks that set idle vt
* ------------------------------------------------------------------------------
.include front_end.spice
vloop   boost cg 0
xtdisc  vdd 0 vt vth_t t_out nb pb                          meltot_timing_disc

* The spread of idle vt while the code, the supply (5 % about the corner's,
* within 1.62 to 1.98 V) and the temperature move.
.control
setplot new
set store = $curplot
let levels = vector(27)
let index = 0
op
set result = $curplot
setplot $store
let nominal = {$result}.v(vdd)

* supply ratios, clipped to 1.62 to 1.98 V
let ratios = vector(3)
let ratios[0] = 0.95
let ratios[1] = 1
let ratios[2] = 1.05
if nominal*0.95 < 1.62
  let ratios[0] = 1.62/nominal
end
if nominal*1.05 > 1.98
  let ratios[2] = 1.98/nominal
end

let step = 0
while step < 3
  foreach celsius -20 27 85
    foreach level 0 32 63
      setplot $store
      let ratio = ratios[step]
      alterparam supply_scale = $&ratio
      alterparam code = $level
      reset
      set temp = $celsius
      op
      set result = $curplot
      setplot $store
      let levels[index] = {$result}.v(vt)
      let index = index + 1
    end
  end
  let step = step + 1
end
let vt_drift_mv = (vecmax(levels) - vecmin(levels))*1e3
let vt_idle_v = levels[13]
print vt_drift_mv vt_idle_v
.endc
.end
