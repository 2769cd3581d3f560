abate-skew model: input offset against V(chop), at two supplies
.include ota_model.spice

Vdd vdd 0 1.8
Ibias 0 ibias 10u
Vocm vocm 0 0.9
Vrst rst 0 0
Vchop chop 0 0
Vcmi vcmi 0 0.6

* inputs: vcmi +- half the servo correction, through 100 ohm
Bp inp_src 0 V = V(vcmi) + 0.5 * V(servo)
Bn inn_src 0 V = V(vcmi) - 0.5 * V(servo)
Rp inp_src inp 100
Rn inn_src inn 100

* servo: integrator on the differential output
Gservo servo 0 outp outn 1
Rservo servo 0 1meg
Cservo servo 0 1e6

Xdut vdd 0 ibias vocm vcmi inp inn outp outn rst chop ota_model

.control
pre_osdi ota.osdi
set num_threads=1

* chop low, at V(vdd)/2, a little above and high
op
let low_mv = -1000 * v(servo)
echo "offset_low_mv = $&low_mv"
alter vchop dc = 0.9
op
let half_mv = -1000 * v(servo)
echo "offset_half_mv = $&half_mv"
alter vchop dc = 0.95
op
let above_mv = -1000 * v(servo)
echo "offset_above_mv = $&above_mv"
alter vchop dc = 1.8
op
let high_mv = -1000 * v(servo)
let chop_current = i(vchop)
echo "offset_high_mv = $&high_mv"
echo "i_chop = $&chop_current"

* the threshold follows the supply: 0.95 V is high at 1.62 V
alter vdd dc = 1.62
alter vchop dc = 0.95
op
let low_supply_mv = -1000 * v(servo)
echo "offset_high_low_supply_mv = $&low_supply_mv"
.endc
.end
