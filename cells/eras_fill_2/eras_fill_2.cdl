* eras_fill_2: fill slice, 2 site(s) (schematic written apart from the layout).  No devices: rails, ties and wells only.
* Checked by its stated DC test (VDD and VSS separate, no path between them) instead of LVS.
.SUBCKT eras_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
