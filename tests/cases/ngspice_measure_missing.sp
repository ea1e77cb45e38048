* a pulse that never reaches 2 V, so one measure finds nothing
v1 a 0 pulse(0 1 0.1n 10p 10p 1n 2n)
r1 a 0 1k
.control
tran 1p 1n
meas tran crossing when v(a)=2 rise=1
meas tran level find v(a) at=0.5n
.endc
.end
