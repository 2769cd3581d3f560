fit test: one value printed once, and a wrdata file
V1 a 0 dc 1 ac 1
R1 a b 1k
C1 b 0 1n
.control
op
let gain_db = v(b)
print gain_db
ac dec 5 1k 1meg
wrdata good.dat v(b)
.endc
.end
