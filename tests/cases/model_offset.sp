abate-skew model: input offset through the open-loop bench's servo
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
op
let offset_mv = -1000 * v(servo)
let out_diff = v(outp) - v(outn)
echo "offset_mv = $&offset_mv"
echo "out_diff = $&out_diff"
.endc
.end
