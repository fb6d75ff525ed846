* eras_buf_2: slice buffer, drive 2 (schematic written apart from the layout).
* Stage 1 (A -> n1) one finger; stage 2 (n1 -> X) two fingers of the unit sizes (the kit buf_2 sizes).
.SUBCKT eras_buf_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MN1 X n1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MP1 X n1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ENDS
