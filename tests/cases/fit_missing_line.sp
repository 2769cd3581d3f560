fit test: the value is never printed
V1 a 0 1
R1 a 0 1k
.control
op
let gain_db = v(a)
print v(a)
.endc
.end
