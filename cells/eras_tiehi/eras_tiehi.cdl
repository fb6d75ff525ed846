* eras_tiehi: tie-high (schematic written apart from the layout).  No gate on a rail: the diode-connected NMOS holds
* n1 near VSS by its own leakage; the PMOS with its gate on n1 drives Y to VDD.
.SUBCKT eras_tiehi Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MN0 n1 n1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP0 Y n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
