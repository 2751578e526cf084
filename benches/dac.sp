* meltot bench: input terminal voltage over all 64 DAC codes
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/meltot_channel.spice
.include sipm.spice
.include pins.spice

.param vdd=1.8 code=0 range_level=0 threshold=0 settled=1

* the blocks that set the input terminal
.include front_end.spice
vloop   boost cg 0

.control
set wr_singlescale
set wr_vecnames
setplot new
set store = $curplot
let code_index = vector(64)
let in_v = vector(64)
let level = 0
while level < 64
  alterparam code = $&level
  reset
  op
  set result = $curplot
  setplot $store
  let in_v[level] = {$result}.v(in)
  let level = level + 1
end
wrdata dac.txt in_v
.endc
.end
