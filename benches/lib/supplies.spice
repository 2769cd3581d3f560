* bench supplies, bias current and reference levels (static)
.param vcmi=0.6 vocm=0.9

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}

* 10 uA bias current: a current DAC output, about 10 Mohm and 0.1 pF
Ib vdd ibias 10u
Rib ibias 0 10meg
Cib ibias 0 0.1p

* references through their buffers' output resistance
Vocm vocm_src 0 {vocm}
Rvocm vocm_src vocm 1k
Vcmi vcmi_src 0 {vcmi}
Rvcmi vcmi_src vcmi 100
