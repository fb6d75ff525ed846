* ERAS independent re-simulation bench: DC supply and input currents of a three-input cell (the full
* adder), inputs at {vin0}, {vin1} and {vin2}, outputs left open inside the wrapper.
* Written apart from eras/char; shares no code with it.  point.inc: model, .temp, netlist, wrapper
* ".subckt dut in0 in1 in2 vdd vss", parameters vdd, vin0, vin1 and vin2.
.include point.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin0 in0 0 {vin0}
Vin1 in1 0 {vin1}
Vin2 in2 0 {vin2}
Xdut in0 in1 in2 vdd vss dut
.control
set num_threads=1
op
print i(vdd) i(vss) i(vin0) i(vin1) i(vin2)
.endc
.end
