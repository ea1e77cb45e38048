* tiny without its PININFO line

.SUBCKT tiny A VBN VDD VSS
.ENDS
