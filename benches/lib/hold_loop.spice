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
Vin vcm_src 0 {vocm}
Rin vcm_src vcm_in 100

* bench-only DC path for the floating top plates (pole near 10 Hz, below the 1 kHz sweep start)
* At ff_hot, leakage held the top plates near 0.22 V against 1 Tohm, so 10 Gohm is used.
Rtp inp vcmi 10G
Rtn inn vcmi 10G

