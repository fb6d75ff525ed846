* ERAS independent bench: DC logic levels of a static cell, one input state per run.
* Written apart from eras/char; shares no code with it.  bench/resim.py writes point.inc beside this deck: model,
* .temp, the Magic-extracted netlist and a wrapper ".subckt dut i0 .. i5 o0 .. o3 vdd vss" that connects
* the cell's input pins to i0.. and its output pins to o0.. by name (wrapper outputs the cell lacks are
* tied to vss inside the wrapper, so no node floats); parameters vdd and v0 .. v5 (input voltages).
.include point.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Vi0 i0 0 {v0}
Vi1 i1 0 {v1}
Vi2 i2 0 {v2}
Vi3 i3 0 {v3}
Vi4 i4 0 {v4}
Vi5 i5 0 {v5}
Xdut i0 i1 i2 i3 i4 i5 o0 o1 o2 o3 vdd vss dut
.control
set num_threads=1
op
print v(o0) v(o1) v(o2) v(o3) i(vdd)
.endc
.end
