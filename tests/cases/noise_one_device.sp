* one kit nfet and one res_high_po making noise in .noise
* the test puts the kit's model includes in place of the next line
* KIT

* nfet_01v8 in saturation, drain fed through a noiseless inductor
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vg g 0 dc 0.75 ac 1
Ld vd d 1e6
Vd vd 0 1.0
Cd d 0 1p

* pfet_01v8_lvt in saturation, the same way
XM2 dp gp sp sp sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vs sp 0 1.8
Vgp gp 0 dc 1.05 ac 1
Lp dp vdp 1e6
Vdp vdp 0 0.8
Cp dp 0 1p

* res_high_po, 0.35 um x 100 um, driven by a noiseless current source
XR1 a 0 0 sky130_fd_pr__res_high_po w=0.35 l=100
Ia 0 a dc 1u ac 0

.control
set num_threads=1
op
let gm = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
let id = -i(vd)
let gmp = @m.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]
let idp = i(vdp)
let rdc = v(a) / 1u
echo "gm = $&gm"
echo "id = $&id"
echo "gmp = $&gmp"
echo "idp = $&idp"
echo "rdc = $&rdc"
noise v(d) vg lin 1 10 10
let vn_10 = inoise_spectrum
echo "vn_10 = $&vn_10"
noise v(d) vg lin 1 100e3 100e3
let vn_100k = inoise_spectrum
echo "vn_100k = $&vn_100k"
noise v(dp) vgp lin 1 10 10
let vnp_10 = inoise_spectrum
echo "vnp_10 = $&vnp_10"
noise v(dp) vgp lin 1 100e3 100e3
let vnp_100k = inoise_spectrum
echo "vnp_100k = $&vnp_100k"
noise v(a) ia lin 1 100e3 100e3
let vr_100k = onoise_spectrum
echo "vr_100k = $&vr_100k"
.endc
.end
