abate-skew flip-around S/H: 0.8 V differential steps of both signs, and half scale
.include cells/ota.spice
.include benches/lib/sh_switches.spice
.include benches/lib/sh_network.spice
.include benches/lib/chop_low.spice
.include benches/lib/supplies.spice
.include benches/lib/sh_clocks.spice
.option reltol=1e-4

* the o1 equaliser opens with phi1, after phi1e
Xdut vdd 0 ibias vocm vcmi inp inn outp outn ph1 chop ota
Xsh vddd 0 vip vin vcmi ph1 ph1b ph1e ph2 ph2b inp inn outp outn sh_network

* inputs: the input signal's CM +- half the step, changed in the middle of each hold phase
* The signal's CM is tied to vcmi, vocm + dvin - (vcmi - vcmi_typ), so that the range rows'
* vcmi ends also move the input CM by 50 mV, the way that moves the pair's hold-phase CM with
* them.
* +0.8, -0.8, then +0.8, -0.8, 0.4 and -0.4 each after a zero sample, so that half and
* full scale are compared after the same previous sample
Vcm_in cm_in 0 {vocm + dvin - vcmi + vcmi_typ}
Vip vip_src cm_in PWL(0 0.4 404n 0.4 404.5n -0.4 1008n -0.4 1008.5n 0 1612n 0 1612.5n 0.4 2216n 0.4 2216.5n 0 2820n 0 2820.5n -0.4 3424n -0.4 3424.5n 0 4028n 0 4028.5n 0.2 4632n 0.2 4632.5n 0 5236n 0 5236.5n -0.2)
Vin vin_src cm_in PWL(0 -0.4 404n -0.4 404.5n 0.4 1008n 0.4 1008.5n 0 1612n 0 1612.5n -0.4 2216n -0.4 2216.5n 0 2820n 0 2820.5n 0.4 3424n 0.4 3424.5n 0 4028n 0 4028.5n -0.2 4632n -0.2 4632.5n 0 5236n 0 5236.5n 0.2)
Rip vip_src vip 100
Rin vin_src vin 100

.control
save outp outn ph2 ph1e inp inn vip vin vocm xdut.o1p xdut.o1n
* A 0.5 ns largest step moves the settling times by under 0.1 ns and the held error by under
* 1e-4 % against 0.2 ns (tt, extracted), at half the run time.
tran 0.1n 6050n 0 0.5n
let vd = v(outp) - v(outn)
let top_low = vecmin(v(inp))
if vecmin(v(inn)) < top_low
  let top_low = vecmin(v(inn))
end
let top_high = vecmax(v(inp))
if vecmax(v(inn)) > top_high
  let top_high = vecmax(v(inn))
end
let top_min_mv = top_low * 1000
let top_max_mv = top_high * 1000
echo "top_min_mv = $&top_min_mv"
echo "top_max_mv = $&top_max_mv"

* khold: the top plates' CM in hold against the bottom plates' CM shift from the sampled
* input CM to vocm, at its extreme over the holds after the first, on the side to which the
* shift moves it. Each window runs from 10 ns after phi2 rises, past the switches' own kick,
* to 2 ns before it falls.
* Printed where the two CMs differ by 20 mV or more.
let top_cm = (v(inp) + v(inn)) / 2
let sampled_cm = (v(vip) + v(vin)) / 2
let ph1e_half = vecmax(v(ph1e)) / 2
meas tran first_opening when v(ph1e)=$&ph1e_half fall=1
let first_reset_end = first_opening - 1e-9
meas tran top_reset find top_cm at=$&first_reset_end
meas tran in_sampled find sampled_cm at=$&first_reset_end
meas tran vocm_level find v(vocm) at=$&first_reset_end
let top_cm_high = top_reset
let top_cm_low = top_reset
let ph2_half = vecmax(v(ph2)) / 2
let started_before = 0
let hold = 2
while hold <= 10
  meas tran hold_starts when v(ph2)=$&ph2_half rise=$&hold
  meas tran hold_ends when v(ph2)=$&ph2_half fall=$&hold
  if hold_starts <= started_before
    echo "sh: phi2 rise $&hold not found"
    let khold = phi2_rise_missing
  end
  let started_before = hold_starts
  let window_start = hold_starts + 10e-9
  let window_end = hold_ends - 2e-9
  meas tran hold_high max top_cm from=$&window_start to=$&window_end
  meas tran hold_low min top_cm from=$&window_start to=$&window_end
  if hold_high > top_cm_high
    let top_cm_high = hold_high
  end
  if hold_low < top_cm_low
    let top_cm_low = hold_low
  end
  let hold = hold + 1
end
let plate_shift = vocm_level - in_sampled
if plate_shift >= 0.02
  let khold = (top_cm_high - top_reset) / plate_shift
  echo "khold = $&khold"
end
if plate_shift <= -0.02
  let khold = (top_cm_low - top_reset) / plate_shift
  echo "khold = $&khold"
end

let vo1 = v(xdut.o1p) - v(xdut.o1n)

* o1 difference at the end of each phi1, 1 ns before phi1e opens the top plates
* The instants come from phi1e itself. A failed measure keeps its old value, so each fall
* must come later than the one before, or the run stops on an undefined vector.
let o1_reset_mv = 0
let opened_before = 0
let fall = 1
while fall <= 10
  meas tran phi1e_opens when v(ph1e)=$&ph1e_half fall=$&fall
  if phi1e_opens <= opened_before
    echo "sh: phi1e fall $&fall not found"
    let o1_reset_mv = phi1e_fall_missing
  end
  let opened_before = phi1e_opens
  let reset_end = phi1e_opens - 1e-9
  meas tran o1_end find vo1 at=$&reset_end
  let o1_end_mv = abs(o1_end) * 1000
  if o1_end_mv > o1_reset_mv
    let o1_reset_mv = o1_end_mv
  end
  let fall = fall + 1
end
echo "o1_reset_mv = $&o1_reset_mv"

linearize vd ph2
wrdata sh.dat vd ph2
.endc
.end
