abate-skew model: open-loop DC gain and pin currents
.include ota_model.spice

Vdd vdd 0 1.8
Ibias 0 ibias 10u
Vocm vocm 0 0.9
Vrst rst 0 0
Vchop chop 0 0

* inputs at vcmi +- vd/2, each through a 0 V source that reads its current
Vcmi vcmi 0 0.6
Vd vd 0 20u
Ep inp_src vcmi vd 0 0.5
En inn_src vcmi vd 0 -0.5
Vip inp_src inp 0
Vin inn_src inn 0

Xdut vdd 0 ibias vocm vcmi inp inn outp outn rst chop ota_model

.control
pre_osdi ota.osdi
set num_threads=1

* vd = +20 uV, then -20 uV
op
let vid_pos = v(inp) - v(inn)
let out_pos = v(outp) - v(outn)
echo "vid_pos = $&vid_pos"
echo "out_pos = $&out_pos"
alter vd dc = -20u
op
let vid_neg = v(inp) - v(inn)
let out_neg = v(outp) - v(outn)
echo "vid_neg = $&vid_neg"
echo "out_neg = $&out_neg"

* pins
let out_cm = (v(outp) + v(outn)) / 2
let i_vocm = i(vocm)
let i_inp = i(vip)
let i_inn = i(vin)
let i_vdd = -i(vdd)
let v_ibias = v(ibias)
echo "out_cm = $&out_cm"
echo "i_vocm = $&i_vocm"
echo "i_inp = $&i_inp"
echo "i_inn = $&i_inn"
echo "i_vdd = $&i_vdd"
echo "v_ibias = $&v_ibias"
.endc
.end
