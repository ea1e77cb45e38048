* tiny, a test cell for the LEF writer with one input, the VBN track and the rails

.SUBCKT tiny A VBN VDD VSS
*.PININFO A:I VBN:I VDD:B VSS:B
.ENDS
