* ERAS independent re-simulation bench: DC supply and input currents of a one-input cell, input at {vin}.
* Written apart from eras/char; shares no code with it.  point.inc: model, .temp, netlist, wrapper
* ".subckt dut in out vdd vss", parameters vdd and vin.
.include point.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 {vin}
Xdut in out vdd vss dut
.control
set num_threads=1
op
print i(vdd) i(vss) i(vin)
.endc
.end
