abate-skew model: o1 equaliser against V(rst), at two supplies
.include ota_model.spice

Vdd vdd 0 1.8
Ibias 0 ibias 10u
Vocm vocm 0 0.9
Vrst rst 0 0
Vchop chop 0 0

Vcmi vcmi 0 0.6
Vd vd 0 20u
Ep inp vcmi vd 0 0.5
En inn vcmi vd 0 -0.5

Xdut vdd 0 ibias vocm vcmi inp inn outp outn rst chop ota_model

.control
pre_osdi ota.osdi
set num_threads=1

* rst low, around V(vdd)/2 and high
op
let vid = v(inp) - v(inn)
echo "vid = $&vid"
let o1_low = v(n.xdut.nota#o1p) - v(n.xdut.nota#o1n)
let out_low = v(outp) - v(outn)
echo "o1_low = $&o1_low"
echo "out_low = $&out_low"
alter vrst dc = 0.85
op
let o1_below = v(n.xdut.nota#o1p) - v(n.xdut.nota#o1n)
echo "o1_below = $&o1_below"
alter vrst dc = 0.9
op
let o1_half = v(n.xdut.nota#o1p) - v(n.xdut.nota#o1n)
echo "o1_half = $&o1_half"
alter vrst dc = 0.95
op
let o1_above = v(n.xdut.nota#o1p) - v(n.xdut.nota#o1n)
echo "o1_above = $&o1_above"
alter vrst dc = 1.8
op
let o1_high = v(n.xdut.nota#o1p) - v(n.xdut.nota#o1n)
let out_high = v(outp) - v(outn)
echo "o1_high = $&o1_high"
echo "out_high = $&out_high"

* the threshold follows the supply, 1.62 V
alter vdd dc = 1.62
alter vrst dc = 0.81
op
let o1_half_low_supply = v(n.xdut.nota#o1p) - v(n.xdut.nota#o1n)
echo "o1_half_low_supply = $&o1_half_low_supply"
.endc
.end
