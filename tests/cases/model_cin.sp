abate-skew model: input current at 1 MHz with the outputs held
.include ota_model.spice

Vdd vdd 0 1.8
Ibias 0 ibias 10u
Vocm vocm 0 0.9
Vcmi vcmi 0 0.6
Vrst rst 0 0
Vchop chop 0 0

Vp inp 0 dc 0.6 ac 0.5
Vn inn 0 dc 0.6 ac 0.5 180
Vholdp outp 0 0.9
Vholdn outn 0 0.9

Xdut vdd 0 ibias vocm vcmi inp inn outp outn rst chop ota_model

.control
pre_osdi ota.osdi
set num_threads=1

* differential drive, +-0.5 V
ac lin 1 1meg 1meg
let re_p = real(-i(vp))
let im_p = imag(-i(vp))
let re_n = real(-i(vn))
let im_n = imag(-i(vn))
echo "diff_re_p = $&re_p"
echo "diff_im_p = $&im_p"
echo "diff_re_n = $&re_n"
echo "diff_im_n = $&im_n"

* common-mode drive, 1 V on both
alter @vp[acmag] = 1
alter @vn[acmag] = 1
alter @vn[acphase] = 0
ac lin 1 1meg 1meg
let im_p = imag(-i(vp))
let im_n = imag(-i(vn))
echo "cm_im_p = $&im_p"
echo "cm_im_n = $&im_n"

* inp alone, 1 V
alter @vn[acmag] = 0
ac lin 1 1meg 1meg
let im_p = imag(-i(vp))
let im_n = imag(-i(vn))
echo "single_im_p = $&im_p"
echo "single_im_n = $&im_n"
.endc
.end
