* comparator loop around an RC with no stable point, which stops the transient
b1 out 0 v = v(c) > 0.5 ? 0 : 1
r1 out c 1k
c1 c 0 1f
.control
tran 1p 10n
print v(c)
.endc
.end
