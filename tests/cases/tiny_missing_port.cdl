* tiny without the port A that the layout has a pin for

.SUBCKT tiny VBN VDD VSS
*.PININFO VBN:I VDD:B VSS:B
.ENDS
