* S/H network held in the hold phase, for the loop-break benches
.option gmin=1e-15

Xsh vddd 0 vcm_in vcm_in vcmi ph1 ph1b ph1e ph2 ph2b inp inn loadp loadn sh_network

* hold phase, static
Vph1 ph1_raw 0 0
Vph1e ph1e_raw 0 0
Vph2 ph2_raw 0 {vdd}
Xck1 ph1_raw ph1 ph1b vddd 0 sh_clock
Xck1e ph1e_raw ph1e ph1e_b vddd 0 sh_clock
Xck2 ph2_raw ph2 ph2b vddd 0 sh_clock
Vin vcm_src 0 {vocm + dvin}
Rin vcm_src vcm_in 100

* bench-only DC path for the floating top plates
* An inductor holds each plate at the pair's hold-phase CM at DC, whatever the leakage of the
* off switches, and is open above its 0.1 Hz resonance with the plate, three decades below the
* 1 Hz sweep start.
* A resistor cannot do both: 10 Gohm puts its pole near 10 Hz, and 1 Tohm let leakage pull
* the plates 0.38 V low at ff_hot.
Vtop vcmi top_hold {khold_up * min(dvin, 0) + khold_down * max(dvin, 0)}
Ltp inp top_hold 1e12
Ltn inn top_hold 1e12

