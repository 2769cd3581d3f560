S/H switch on-resistance from 0 V to vdd
.include benches/lib/sh_switches.spice

Vdd vdd 0 {vdd}
Xtg a b vdd 0 vdd 0 sh_tg
Xnsw an bn vdd 0 sh_nsw
Va a 0 0
Eb b0 0 a 0 1
Vb b0 b 1m
Ean an 0 a 0 1
Ebn bn0 0 a 0 1
Vbn bn0 bn 1m

.control
op
let supply = v(vdd)
dc va 0 2 0.01
let inside = v(a) le op1.supply
let rtg = inside * 1m / abs(i(vb))
let rnsw = 1m / abs(i(vbn))
let ron_tg_max_kohm = vecmax(rtg) / 1k
meas dc rtg_mid find rtg at=0.9
let ron_tg_mid_kohm = rtg_mid / 1k
meas dc rnsw_top find rnsw at=0.6
let ron_top_kohm = rnsw_top / 1k
echo "ron_tg_max_kohm = $&ron_tg_max_kohm"
echo "ron_tg_mid_kohm = $&ron_tg_mid_kohm"
echo "ron_top_kohm = $&ron_top_kohm"
wrdata ron.dat rtg rnsw
.endc
.end
