* S/H switches: transmission gates of low-Vt kit devices
* sizes from the ron sweep at ss_cold and ss_hot, 1.62 V

.subckt sh_tg a b on onb vdd vss
XN a on b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends sh_tg

* top-plate switch to vcmi, near ground, so an nfet alone
.subckt sh_nsw a b on vss
XN a on b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sh_nsw
