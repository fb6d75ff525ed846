* eras_ginv_1: gated unit inverter (schematic written apart from the layout).  PMOS source on the virtual supply VDDV
* (the Metal3 strap a header switch feeds), PMOS bulk on VDD (NWell and ntaps stay always on).
.SUBCKT eras_ginv_1 A Y VDDV VDD VSS
*.PININFO A:I Y:O VDDV:B VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDDV VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
