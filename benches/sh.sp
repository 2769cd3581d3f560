abate-skew flip-around S/H: 0.8 V differential steps of both signs, and half scale
.include cells/ota.spice
.include benches/lib/sh_switches.spice
.include benches/lib/sh_network.spice
.include benches/lib/supplies.spice
.include benches/lib/sh_clocks.spice
.option reltol=1e-4

* the o1 equaliser opens with phi1, after phi1e
Xdut vdd 0 ibias vocm vcmi inp inn outp outn ph1 ota
Xsh vddd 0 vip vin vcmi ph1 ph1b ph1e ph2 ph2b inp inn outp outn sh_network

* inputs: 0.9 V +- half the step, changed in the middle of each hold phase
* +0.8, -0.8, then +0.8, -0.8, +0.4 and -0.4 each after a zero sample, so that half and
* full scale are compared after the same previous sample
Vip vip_src 0 PWL(0 1.3 404n 1.3 404.5n 0.5 1008n 0.5 1008.5n 0.9 1612n 0.9 1612.5n 1.3 2216n 1.3 2216.5n 0.9 2820n 0.9 2820.5n 0.5 3424n 0.5 3424.5n 0.9 4028n 0.9 4028.5n 1.1 4632n 1.1 4632.5n 0.9 5236n 0.9 5236.5n 0.7)
Vin vin_src 0 PWL(0 0.5 404n 0.5 404.5n 1.3 1008n 1.3 1008.5n 0.9 1612n 0.9 1612.5n 0.5 2216n 0.5 2216.5n 0.9 2820n 0.9 2820.5n 1.3 3424n 1.3 3424.5n 0.9 4028n 0.9 4028.5n 0.7 4632n 0.7 4632.5n 0.9 5236n 0.9 5236.5n 1.1)
Rip vip_src vip 100
Rin vin_src vin 100

.control
save outp outn ph2 ph1e inp inn xdut.o1p xdut.o1n
tran 0.1n 6050n 0 0.2n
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

let vo1 = v(xdut.o1p) - v(xdut.o1n)

* o1 difference at the end of each phi1, 1 ns before phi1e opens the top plates
* The instants come from phi1e itself. A failed measure keeps its old value, so each fall
* must come later than the one before, or the run stops on an undefined vector.
let half = vecmax(v(ph1e)) / 2
let o1_reset_mv = 0
let opened_before = 0
let fall = 1
while fall <= 10
  meas tran phi1e_opens when v(ph1e)=$&half fall=$&fall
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
