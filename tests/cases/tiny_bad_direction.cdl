* tiny with a direction letter that PININFO does not have

.SUBCKT tiny A VBN VDD VSS
*.PININFO A:X VBN:I VDD:B VSS:B
.ENDS
