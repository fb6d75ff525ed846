* eras_buf_1: slice buffer, drive 1 (schematic written apart from the layout).
* Stage 1 (A -> n1) and stage 2 (n1 -> X), the kit buf_1 device sizes.
.SUBCKT eras_buf_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN1 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 X n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
