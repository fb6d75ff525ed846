* eras_gbuf_1: gated buffer, drive 1 (schematic written apart from the layout).  Both stages' PMOS sources on the
* virtual supply VDDV, their bulk on VDD (NWell and ntaps stay always on).
.SUBCKT eras_gbuf_1 A X VDDV VDD VSS
*.PININFO A:I X:O VDDV:B VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP0 n1 A VDDV VDD sg13_lv_pmos w=0.84u l=0.13u
MN1 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 X n1 VDDV VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
