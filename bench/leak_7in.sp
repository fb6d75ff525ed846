* ERAS independent re-simulation bench: DC supply and input currents of a seven-input block (the hard
* macro eras_blk), inputs at {vin0} .. {vin6}, outputs left open inside the wrapper.
* Written apart from eras/char; shares no code with it.  point.inc: model, .temp, netlist, wrapper
* ".subckt dut in0 in1 in2 in3 in4 in5 in6 vdd vss", parameters vdd and vin0 .. vin6.
.include point.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin0 in0 0 {vin0}
Vin1 in1 0 {vin1}
Vin2 in2 0 {vin2}
Vin3 in3 0 {vin3}
Vin4 in4 0 {vin4}
Vin5 in5 0 {vin5}
Vin6 in6 0 {vin6}
Xdut in0 in1 in2 in3 in4 in5 in6 vdd vss dut
.control
set num_threads=1
op
print i(vdd) i(vss) i(vin0) i(vin1) i(vin2) i(vin3) i(vin4) i(vin5) i(vin6)
.endc
.end
