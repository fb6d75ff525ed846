* eras_inv_2: slice inverter, drive 2 (schematic written apart from the layout).
* Two gate fingers of the unit sizes: W is the total over the fingers, ng the finger count (kit convention).
.SUBCKT eras_inv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ENDS
