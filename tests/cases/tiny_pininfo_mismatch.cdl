* tiny whose PININFO names a port that the subcircuit lacks

.SUBCKT tiny A VBN VDD VSS
*.PININFO A:I B:I VBN:I VDD:B VSS:B
.ENDS
