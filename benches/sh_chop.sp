abate-skew flip-around S/H, chopped: 0.8 V steps of both signs in both chop states
.include cells/ota.spice
.include benches/lib/sh_switches.spice
.include benches/lib/sh_network.spice
.include benches/lib/supplies.spice
.include benches/lib/sh_chop_clocks.spice
.include build/logic/chop_control.spice
.option reltol=1e-4
* No KLU here: it saves 40 % at tt but stalls the ss_cold run (300 ns in over 10 minutes).

Xdut vdd 0 ibias vocm vcmi inp inn outp outn ph1 chop ota
Xsh vddd 0 vip vin vcmi ph1 ph1b ph1e ph2 ph2b inp inn outp outn sh_network

* chop controller, alternating each sample (mode 01)
* rst_n is released in the first phi1, which the controller lets pass, so the four samples
* after the first get chop 0, 1, 0, 1.
Xcontrol vddd 0 clk rst_n ph1 mode0 mode1 chop chop_state chop_control
Vrst rst_n 0 PWL(0 0 100n 0 100.5n {vdd})
Vmode0 mode0 0 {vdd}
Vmode1 mode1 0 0

* inputs: a zero sample, then +0.8, -0.8, -0.8 and +0.8, changed in the middle of each hold
* Each sign is held in both chop states, and each also follows the other sign.
Vcm_in cm_in 0 {vocm + dvin - vcmi + vcmi_typ}
Vip vip_src cm_in PWL(0 0 410n 0 410.5n 0.4 1010n 0.4 1010.5n -0.4 2210n -0.4 2210.5n 0.4)
Vin vin_src cm_in PWL(0 0 410n 0 410.5n -0.4 1010n -0.4 1010.5n 0.4 2210n 0.4 2210.5n -0.4)
Rip vip_src vip 100
Rin vin_src vin 100

.control
save outp outn ph2 chop
tran 0.1n 3020n 0 0.5n
let vd = v(outp) - v(outn)
linearize vd ph2 chop
wrdata sh_chop.dat vd ph2 chop
.endc
.end
