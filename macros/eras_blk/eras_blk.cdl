* eras_blk: composed by eras.macro from the cell CDLs (not extracted)

* eras_fa28_1: 28-transistor static CMOS mirror full adder on the gated canvas (schematic
* written apart from the layout).  A carry stage gives con = !CO, a sum stage gives sn = !S from con, and two output
* inverters give CO and S.  Each PMOS network is the mirror of its NMOS network (the carry and sum
* functions are self-dual), so N and P share one gate order and one poly column per gate.
*
*   carry, NMOS:  con -CI- n2 -(A | B)- VSS        con -A- n1 -B- VSS
*   sum,   NMOS:  sn -con- m3 -(A | B | CI)- VSS   sn -A- m1 -B- m2 -CI- VSS
*   PMOS: the same with VDDV for VSS and p*, q* for n*, m*; bodies on VDD (the NWell stays on).
*
* Sizing rule (for energy at 0.3-0.6 V, not speed at 1.2 V): every device at the narrowest width
* that takes a contact, W = Cnt.a + 2 * Cnt.c = 0.30 um, and L = 0.13 um.  The adder needs no
* ratio to hold a level: it is static, and at tt 0.4 V a three-high stack of 0.30 um devices
* still drives each output to within 1 % of its rail against the parallel leakage of the devices
* that are off (checked after extraction at every corner and input state,
* tests/test_30b_fa_levels.py), so no device is made wider: width would only add switched
* capacitance and leakage.
* Devices are listed as the layout draws them, left to right along the two diffusion strips.
.SUBCKT eras_fa28_1 A B CI S CO VDDV VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDDV:B VDD:B VSS:B
* sum strip: VSS -CI- m2 -B- m1 -A- sn -con- m3 -CI- VSS -B- m3 -A- VSS -sn- S
MN0 m2 CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN1 m1 B m2 VSS sg13_lv_nmos w=0.30u l=0.13u
MN2 sn A m1 VSS sg13_lv_nmos w=0.30u l=0.13u
MN3 sn con m3 VSS sg13_lv_nmos w=0.30u l=0.13u
MN4 m3 CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN5 m3 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN6 m3 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN7 S sn VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* carry strip: n2 -B- VSS -A- n2 -CI- con -A- n1 -B- VSS -con- CO
MN8 n2 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN9 n2 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN10 con CI n2 VSS sg13_lv_nmos w=0.30u l=0.13u
MN11 con A n1 VSS sg13_lv_nmos w=0.30u l=0.13u
MN12 n1 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN13 CO con VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP0 q2 CI VDDV VDD sg13_lv_pmos w=0.30u l=0.13u
MP1 q1 B q2 VDD sg13_lv_pmos w=0.30u l=0.13u
MP2 sn A q1 VDD sg13_lv_pmos w=0.30u l=0.13u
MP3 sn con q3 VDD sg13_lv_pmos w=0.30u l=0.13u
MP4 q3 CI VDDV VDD sg13_lv_pmos w=0.30u l=0.13u
MP5 q3 B VDDV VDD sg13_lv_pmos w=0.30u l=0.13u
MP6 q3 A VDDV VDD sg13_lv_pmos w=0.30u l=0.13u
MP7 S sn VDDV VDD sg13_lv_pmos w=0.30u l=0.13u
MP8 p2 B VDDV VDD sg13_lv_pmos w=0.30u l=0.13u
MP9 p2 A VDDV VDD sg13_lv_pmos w=0.30u l=0.13u
MP10 con CI p2 VDD sg13_lv_pmos w=0.30u l=0.13u
MP11 con A p1 VDD sg13_lv_pmos w=0.30u l=0.13u
MP12 p1 B VDDV VDD sg13_lv_pmos w=0.30u l=0.13u
MP13 CO con VDDV VDD sg13_lv_pmos w=0.30u l=0.13u
.ENDS

* eras_fill_1: fill slice, 1 site(s) (schematic written apart from the layout).  No devices: rails, ties and wells only.
* Checked by its stated DC test (VDD and VSS separate, no path between them) instead of LVS.
.SUBCKT eras_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* eras_fill_2: fill slice, 2 site(s) (schematic written apart from the layout).  No devices: rails, ties and wells only.
* Checked by its stated DC test (VDD and VSS separate, no path between them) instead of LVS.
.SUBCKT eras_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* eras_inv_1: slice inverter (schematic written apart from the layout)
.SUBCKT eras_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

* eras_tap: tap slice (schematic written apart from the layout).
* Plain ties carry no device; the decoupling pair ties each gate to the other rail.
.SUBCKT eras_tap VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 VDD VSS VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

.SUBCKT eras_blk a0 a1 b0 b1 ci in0 in1 co out0 out1 s0 s1 VDD VDDV VSS
*.PININFO a0:I a1:I b0:I b1:I ci:I in0:I in1:I co:O out0:O out1:O s0:O s1:O VDD:B VDDV:B VSS:B
X0_0 VDD VSS eras_tap
X0_1 VDD VSS eras_fill_2
X0_2 VDD VSS eras_fill_1
X0_3 in0 mid0 VDD VSS eras_inv_1
X0_4 mid0 out0 VDD VSS eras_inv_1
X0_5 VDD VSS eras_fill_2
X0_6 VDD VSS eras_fill_2
X0_7 VDD VSS eras_fill_2
X0_8 VDD VSS eras_fill_2
X0_9 VDD VSS eras_fill_1
X1_0 VDD VSS eras_tap
X1_1 VDD VSS eras_fill_2
X1_2 VDD VSS eras_fill_2
X1_3 VDD VSS eras_fill_2
X1_4 VDD VSS eras_fill_2
X1_5 VDD VSS eras_fill_1
X1_6 in1 mid1 VDD VSS eras_inv_1
X1_7 mid1 out1 VDD VSS eras_inv_1
X1_8 VDD VSS eras_fill_2
X1_9 VDD VSS eras_fill_1
X2_0 VDD VSS eras_tap
X2_1 a0 b0 ci s0 c1 VDDV VDD VSS eras_fa28_1
X3_0 VDD VSS eras_tap
X3_1 a1 b1 c1 s1 co VDDV VDD VSS eras_fa28_1
.ENDS
