* eras_tielo: tie-low (schematic written apart from the layout).  No gate on a rail: the diode-connected PMOS holds
* n1 near VDD by its own leakage; the NMOS with its gate on n1 drives Y to VSS.
.SUBCKT eras_tielo Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MP0 n1 n1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN0 Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
