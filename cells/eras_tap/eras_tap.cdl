* eras_tap: tap slice (hand-written schematic). Plain ties carry no device.
.SUBCKT eras_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
