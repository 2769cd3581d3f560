abate-skew model: output common mode after a kick and under a DC load, and the vocm pin's current
.include ota_model.spice

Vdd vdd 0 1.8
Ibias 0 ibias 10u
Vocm vocm 0 0.9
Vcmi vcmi 0 0.6
Vrst rst 0 0
Vchop chop 0 0

Vp inp 0 0.6
Vn inn 0 0.6
Clp outp 0 1p
Cln outn 0 1p

* kick, 20 uA into each output for 5 ns
Ikickp 0 outp pulse(0 20u 50n 0.5n 0.5n 5n)
Ikickn 0 outn pulse(0 20u 50n 0.5n 0.5n 5n)

* DC load into each output, set in the second run
Iloadp 0 outp dc 0
Iloadn 0 outn dc 0

Xdut vdd 0 ibias vocm vcmi inp inn outp outn rst chop ota_model

.control
pre_osdi ota.osdi
set num_threads=1
tran 0.05n 400n
wrdata cm.dat (v(outp)+v(outn))/2-v(vocm) i(vocm)

* vocm at 1.1 V, then 20 uA into each output
alter vocm dc = 1.1
op
let cm_error = (v(outp) + v(outn)) / 2 - v(vocm)
let i_vocm = i(vocm)
echo "cm_error = $&cm_error"
echo "i_vocm = $&i_vocm"
alter iloadp dc = 20u
alter iloadn dc = 20u
op
let cm_error_loaded = (v(outp) + v(outn)) / 2 - v(vocm)
echo "cm_error_loaded = $&cm_error_loaded"
.endc
.end
