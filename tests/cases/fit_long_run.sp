fit test: a run far longer than its time-out
V1 a 0 sin(0 1 1meg)
R1 a b 1k
C1 b 0 1n
.control
tran 1n 10
.endc
.end
