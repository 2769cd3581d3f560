test row: input offset of a pfet pair with nfet loads, by a DC servo on o1
* KIT
.include row_grad.spice

Vdd vdd 0 1.8
Itail vdd tail 80u
Xrow inp inn o1p o1n tail vg 0 row

* ideal common-mode loop on the load gates, o1 held near 0.6 V
Bcm vg 0 V = 0.75 + 10 * (0.5 * (V(o1p) + V(o1n)) - 0.6)

* servo: the stage inverts, so it integrates o1n - o1p
Bp inp 0 V = 0.6 + 0.5 * V(servo)
Bn inn 0 V = 0.6 - 0.5 * V(servo)
Gservo servo 0 o1n o1p 1
Rservo servo 0 1meg

.control
set num_threads=1
op
let offset_mv = -1000 * v(servo)
echo "offset_mv = $&offset_mv"
let gmp = @m.xrow.xp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gmn = @m.xrow.xn1.msky130_fd_pr__nfet_01v8[gm]
echo "gmp = $&gmp"
echo "gmn = $&gmn"
let o1_mv = 1000 * v(o1p)
echo "o1_mv = $&o1_mv"
.endc
.end
