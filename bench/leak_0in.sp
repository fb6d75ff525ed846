* ERAS independent re-simulation bench: DC supply current of a cell with supply pins only (tap).
* Written apart from eras/char; shares no code with it.  point.inc: model, .temp, netlist, wrapper
* ".subckt dut vdd vss", parameter vdd.
.include point.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut vdd vss dut
.control
set num_threads=1
op
print i(vdd) i(vss)
.endc
.end
