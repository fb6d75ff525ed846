* eras_tap: tap slice (schematic written apart from the layout).
* Plain ties carry no device; the decoupling pair ties each gate to the other rail.
.SUBCKT eras_tap VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 VDD VSS VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
