* bench supplies, bias current and reference levels (static)
* The input signal's common mode is vocm + dvin. In hold the pair's CM reaches vcmi - khold dvin.
* sh reads khold up to 1.02 where dvin < 0 lifts the pair and up to 1.29 where dvin > 0 drops
* it, since a full-scale step adds a CM dip, so the decks take 1.05 and 1.35.
* The range rows move vcmi, vocm, dvin and ib.
.param vcmi_typ=0.52 vcmi=0.52 vocm=0.9 dvin=0 ib=10u khold_up=1.05 khold_down=1.35

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}

* bias current: a current DAC output, about 10 Mohm and 0.1 pF
Ib vdd ibias {ib}
Rib ibias 0 10meg
Cib ibias 0 0.1p

* references through their buffers' output resistance
Vocm vocm_src 0 {vocm}
Rvocm vocm_src vocm 1k
Vcmi vcmi_src 0 {vcmi}
Rvcmi vcmi_src vcmi 100
