fit test: a value printed twice
V1 a 0 1
R1 a 0 1k
.control
op
let gain_db = v(a)
print gain_db
print gain_db
.endc
.end
