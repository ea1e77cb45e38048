* a schematic that holds no subcircuit named tiny

.SUBCKT other A VDD VSS
*.PININFO A:I VDD:B VSS:B
.ENDS
