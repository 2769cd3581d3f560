* ota_va parameters at tt, typed in for the record's card test
.model ota_fit ota_va vos=-0 gm1=0.0004 i1max=3.1e-05 r1=182000 r1cm=1.8e6 c1=2.3e-12
+ gm2=0.0018 r2=32000 c2=5.8e-13 cc=4e-12 rz=824 cin=4.7e-13
+ gcm=0.000107 ron_rst=575 idd=0.00034 rbias=94000
.subckt ota_model vdd vss ibias vocm vcmi inp inn outp outn rst chop
Nota vdd vss ibias vocm vcmi inp inn outp outn rst chop ota_fit
.ends ota_model
