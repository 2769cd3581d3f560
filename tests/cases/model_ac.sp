abate-skew model: open-loop response with two loads
.include ota_model.spice

Vdd vdd 0 1.8
Ibias 0 ibias 10u
Vocm vocm 0 0.9
Vcmi vcmi 0 0.6
Vrst rst 0 0
Vchop chop 0 0

Vp inp 0 dc 0.6 ac 0.5
Vn inn 0 dc 0.6 ac 0.5 180
Clp outp 0 0.5p
Cln outn 0 0.5p

Xdut vdd 0 ibias vocm vcmi inp inn outp outn rst chop ota_model

.control
pre_osdi ota.osdi
set num_threads=1
ac dec 20 1 10g
wrdata ac_light.dat v(outp)-v(outn)
alter clp 3p
alter cln 3p
ac dec 20 1 10g
wrdata ac_heavy.dat v(outp)-v(outn)
.endc
.end
