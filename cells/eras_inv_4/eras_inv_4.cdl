* eras_inv_4: slice inverter, drive 4 (schematic written apart from the layout).
* Four gate fingers of the unit sizes: W is the total over the fingers, ng the finger count (kit convention).
.SUBCKT eras_inv_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
MP0 Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
.ENDS
