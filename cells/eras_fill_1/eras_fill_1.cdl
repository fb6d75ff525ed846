* eras_fill_1: fill slice, 1 site(s) (schematic written apart from the layout).  No devices: rails, ties and wells only.
* Checked by its stated DC test (VDD and VSS separate, no path between them) instead of LVS.
.SUBCKT eras_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
