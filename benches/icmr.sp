abate-skew input window of three first-stage pair types, each sized for the same gm
* Each pair with its tail, drains held at the level that the second stage's gate sets there.
* The window is where the pair's short-circuit differential transconductance stays within 3 dB
* of its peak over the sweep: a starved tail and a pair in triode both show there.
.include benches/lib/supplies.spice
.param vdiff=0.1m

Vcm cm 0 {vcmi}
Ep inp cm dd 0 0.5
En inn cm dd 0 -0.5
Vdiff dd 0 {vdiff}

* pfet_01v8_lvt pair: the product's type, bodies on vdd as in the core
.subckt icmr_plvt vdd inp inn
Itail_ref tb 0 2u
XPtb tb tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPt tail tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
XPa o1p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=4 ad=29 as=29 pd=202 ps=202
XPb o1n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 nf=4 ad=29 as=29 pd=202 ps=202
* o1 level: the gate of the nfet_01v8_lvt second stage at 100 uA
Iref vdd ref 100u
XN6 ref ref 0 0 sky130_fd_pr__nfet_01v8_lvt w=160 l=1.5 nf=16 ad=23.2 as=26.1 pd=165 ps=185
Eo1p o1p 0 ref 0 1
Eo1n o1n 0 ref 0 1
.ends icmr_plvt

* pfet_01v8 pair: regular threshold
.subckt icmr_p vdd inp inn
Itail_ref tb 0 2u
XPtb tb tb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPt tail tb vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
XPa o1p inp tail tail sky130_fd_pr__pfet_01v8 w=56 l=1 nf=8 ad=16.2 as=16.2 pd=117 ps=117
XPb o1n inn tail tail sky130_fd_pr__pfet_01v8 w=56 l=1 nf=8 ad=16.2 as=16.2 pd=117 ps=117
Iref vdd ref 100u
XN6 ref ref 0 0 sky130_fd_pr__nfet_01v8_lvt w=160 l=1.5 nf=16 ad=23.2 as=26.1 pd=165 ps=185
Eo1p o1p 0 ref 0 1
Eo1n o1n 0 ref 0 1
.ends icmr_p

* nfet_01v8 pair with pfet loads and a pfet second stage
.subckt icmr_n vdd inp inn
Itail_ref vdd tb 2u
XNtb tb tb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNt tail tb 0 0 sky130_fd_pr__nfet_01v8 w=120 l=1 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
XNa o1p inp tail 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XNb o1n inn tail 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
Iref ref 0 100u
XP6 ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=23.2 as=23.2 pd=163 ps=163
Eo1p o1p 0 ref 0 1
Eo1n o1n 0 ref 0 1
.ends icmr_n

Xplvt vdd inp inn icmr_plvt
Xp vdd inp inn icmr_p
Xn vdd inp inn icmr_n

.control
op
let vcmi_at = v(cm)
dc vcm -1 2 0.005
let up_plvt = i(e.xplvt.eo1p) - i(e.xplvt.eo1n)
let up_p = i(e.xp.eo1p) - i(e.xp.eo1n)
let up_n = i(e.xn.eo1p) - i(e.xn.eo1n)
alter vdiff dc = -0.1m
dc vcm -1 2 0.005
let g_plvt = abs(dc1.up_plvt - (i(e.xplvt.eo1p) - i(e.xplvt.eo1n))) / 0.2m
let g_p = abs(dc1.up_p - (i(e.xp.eo1p) - i(e.xp.eo1n))) / 0.2m
let g_n = abs(dc1.up_n - (i(e.xn.eo1p) - i(e.xn.eo1n))) / 0.2m
let gm_plvt_us = vecmax(g_plvt) * 1e6
let gm_p_us = vecmax(g_p) * 1e6
let gm_n_us = vecmax(g_n) * 1e6
echo "gm_plvt_us = $&gm_plvt_us"
echo "gm_p_us = $&gm_p_us"
echo "gm_n_us = $&gm_n_us"
let half_plvt = vecmax(g_plvt) / sqrt(2)
let half_p = vecmax(g_p) / sqrt(2)
let half_n = vecmax(g_n) / sqrt(2)
meas dc plvt_low_v when g_plvt = half_plvt rise=1
meas dc plvt_high_v when g_plvt = half_plvt fall=last
meas dc p_low_v when g_p = half_p rise=1
meas dc p_high_v when g_p = half_p fall=last
meas dc n_low_v when g_n = half_n rise=1
meas dc n_high_v when g_n = half_n fall=last
let plvt_width_mv = (plvt_high_v - plvt_low_v) * 1000
let p_width_mv = (p_high_v - p_low_v) * 1000
let n_width_mv = (n_high_v - n_low_v) * 1000
echo "plvt_width_mv = $&plvt_width_mv"
echo "p_width_mv = $&p_width_mv"
echo "n_width_mv = $&n_width_mv"
let vcmi_margin_mv = (op1.vcmi_at - plvt_low_v) * 1000
if plvt_high_v - op1.vcmi_at < op1.vcmi_at - plvt_low_v
  let vcmi_margin_mv = (plvt_high_v - op1.vcmi_at) * 1000
end
echo "vcmi_margin_mv = $&vcmi_margin_mv"
wrdata icmr.dat g_plvt g_p g_n
.endc
.end
