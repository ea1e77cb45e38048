* tiny with A as an output, although A drives a gate and no diffusion

.SUBCKT tiny A VBN VDD VSS
*.PININFO A:O VBN:I VDD:B VSS:B
.ENDS
