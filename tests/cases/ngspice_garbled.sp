* a source with a value ngspice cannot read
r1 a 0 1k
vvv a 0 dc one volt
.control
tran 1p 1n
.endc
.end
