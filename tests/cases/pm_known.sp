* known-answer loop for the phase-margin measurement
* T(s) = gain * P(s) * Zl / (Rout + Zl), three real poles, Rout = 1k, Zl = 10k || Cl

.param gain=1000 fp1=1e3 fp2=2e6 fp3=1e9 cl=1p

Ein n1 0 fwd 0 {-gain}
R1 n1 n2 1k
C1 n2 0 {1/(6.283185307*1k*fp1)}
E2 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 {1/(6.283185307*1k*fp2)}
E3 n5 0 n4 0 1
R3 n5 n6 1k
C3 n6 0 {1/(6.283185307*1k*fp3)}
E4 n7 0 n6 0 1
Rout n7 ret 1k

* injections
Vinj fwd ret dc 0 ac 1
Iinj 0 fwd dc 0 ac 0

* load
Rl fwd 0 10k
Cl fwd 0 {cl}

.control
set num_threads=1
ac dec 50 1 1e10
let tv = -v(ret) / v(fwd)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1 1e10
let ti = i(vinj) / (1 - i(vinj))
wrdata loop.dat ac1.tv ti
.endc
.end
