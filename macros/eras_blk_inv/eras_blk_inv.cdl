* eras_blk_inv: composed by eras.macro from the cell CDLs (not extracted)

* eras_inv_1: slice inverter (hand-written schematic)
.SUBCKT eras_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

* eras_tap: tap slice (hand-written schematic).
* Plain ties carry no device; the decoupling pair ties each gate to the other rail.
.SUBCKT eras_tap VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 VDD VSS VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

.SUBCKT eras_blk_inv in0 in1 out0 out1 VDD VSS
*.PININFO in0:I in1:I out0:O out1:O VDD:B VSS:B
X0_0 VDD VSS eras_tap
X0_1 in0 mid0 VDD VSS eras_inv_1
X0_2 mid0 out0 VDD VSS eras_inv_1
X1_0 VDD VSS eras_tap
X1_1 in1 mid1 VDD VSS eras_inv_1
X1_2 mid1 out1 VDD VSS eras_inv_1
.ENDS
