* tiny with a port B that the layout has no pin for

.SUBCKT tiny A B VBN VDD VSS
*.PININFO A:I B:I VBN:I VDD:B VSS:B
.ENDS
