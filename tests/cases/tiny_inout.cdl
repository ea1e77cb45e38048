* tiny with A as an inout, for the antenna statements of an INOUT signal pin

.SUBCKT tiny A VBN VDD VSS
*.PININFO A:B VBN:I VDD:B VSS:B
.ENDS
