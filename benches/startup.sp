abate-skew power-up in hold with the clocks running and zero input
.include cells/ota.spice
.include benches/lib/sh_switches.spice
.include benches/lib/sh_network.spice
.include benches/lib/chop_low.spice
.param vcmi_typ=0.52 vcmi=0.52 vocm=0.9 dvin=0 ib=10u

* supply, bias current and references ramp together in 1 us from zero, capacitors discharged
Vdd vdd 0 PWL(0 0 1u {vdd})
Vddd vddd 0 PWL(0 0 1u {vdd})
Ib vdd ibias PWL(0 0 1u {ib})
Rib ibias 0 10meg
Cib ibias 0 0.1p
Vocm vocm_src 0 PWL(0 0 1u {vocm})
Rvocm vocm_src vocm 1k
Vcmi vcmi_src 0 PWL(0 0 1u {vcmi})
Rvcmi vcmi_src vcmi 100
* the input's CM tied to vcmi as in sh
Vin vin_src 0 PWL(0 0 1u {vocm + dvin - vcmi + vcmi_typ})
Rin vin_src vin 100

* the o1 equaliser opens with phi1, after phi1e
Xdut vdd 0 ibias vocm vcmi inp inn outp outn ph1 chop ota
Xsh vddd 0 vin vin vcmi ph1 ph1b ph1e ph2 ph2b inp inn outp outn sh_network

* clocks from phi2 (hold) at t = 0; 10 us falls late in a hold phase
Vph2 ph2_src 0 PWL(0 {vdd} 100n {vdd} 399.75n {vdd} 400.25n 0 603.75n 0 604.25n {vdd} 704n {vdd}) r=100n
Vph1 ph1_src 0 PWL(0 0 100n 0 401.75n 0 402.25n {vdd} 601.75n {vdd} 602.25n 0 704n 0) r=100n
Vph1e ph1e_src 0 PWL(0 0 100n 0 401.75n 0 402.25n {vdd} 600.75n {vdd} 601.25n 0 704n 0) r=100n
Rph1 ph1_src ph1_raw 100
Rph1e ph1e_src ph1e_raw 100
Rph2 ph2_src ph2_raw 100
Xck1 ph1_raw ph1 ph1b vddd 0 sh_clock
Xck1e ph1e_raw ph1e ph1e_b vddd 0 sh_clock
Xck2 ph2_raw ph2 ph2b vddd 0 sh_clock

.control
save outp outn vocm vdd i(vdd)
tran 1n 10u 0 1n uic
let vcm = (v(outp) + v(outn)) / 2
meas tran vout_cm find vcm at=10u
meas tran vocm_at find v(vocm) at=10u
meas tran vdd_at find v(vdd) at=10u
meas tran idd avg i(vdd) from=9u to=10u
let vocm_err_mv = abs(vout_cm - vocm_at) * 1000
let power_mw = -idd * vdd_at * 1000
echo "vocm_err_mv = $&vocm_err_mv"
let vocm_within_10mv = 0
if vocm_err_mv <= 10
  let vocm_within_10mv = 1
end
echo "vocm_within_10mv = $&vocm_within_10mv"
echo "power_mw = $&power_mw"
.endc
.end
