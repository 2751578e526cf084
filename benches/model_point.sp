* meltot model bench: operating point of the channel in each range
.include model_setup.spice
.include sipm.spice
.include fixture.spice
.include harness.spice

.param code=32 range_level=0 threshold=0 settled=1

* Every node goes to the nodesets of the model bench's later runs. The deck
* places no charge source: at ff_cold an idle LYSO source in the netlist
* sends the operating point to ngspice's transient fallback.
.control
foreach selected 0 1
  alterparam range_level = $selected
  reset
  op
  print all > model_channel_op_{$selected}.txt
end
.endc
.end
