* ota_cmfb
.subckt ota_cmfb vdd vss outp outn vocm vcmfb vbn

* output CM sense, 2 Mohm a side
XRP1 outp tap_p1 vss sky130_fd_pr__res_high_po w=0.35 l=536
XRP2 tap_p1 tap_p2 vss sky130_fd_pr__res_high_po w=0.35 l=536
XRP3 tap_p2 tap_p3 vss sky130_fd_pr__res_high_po w=0.35 l=536
XRP4 tap_p3 sense vss sky130_fd_pr__res_high_po w=0.35 l=536
XRN1 outn tap_n1 vss sky130_fd_pr__res_high_po w=0.35 l=536
XRN2 tap_n1 tap_n2 vss sky130_fd_pr__res_high_po w=0.35 l=536
XRN3 tap_n2 tap_n3 vss sky130_fd_pr__res_high_po w=0.35 l=536
XRN4 tap_n3 sense vss sky130_fd_pr__res_high_po w=0.35 l=536

* sense bypass, 12x the pair gate cap
XCP sense outp sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
XCN sense outn sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5

* error pair, 10 uA a side
XMS diode_sense sense source_sense vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR diode_ref vocm source_ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The tail is split and the two sources are joined through about 3 kohm, which trims
* the pair gm with no DC drop at the sources. 8 kohm held the CM crossover near 4 MHz but
* let the output CM sit 11 mV off vocm at ss_cold and ff_hot, where the tail current moves.
XRD source_sense source_ref vss sky130_fd_pr__res_high_po w=0.35 l=2

* tail, 10 vbn units a side
* Keep these as separate nf=1 devices. The kit scales the corner Vth shift with the
* total width, so a single nf=10 device drifts up to 2.5 % from the vbn unit.
XTS1 source_sense vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS2 source_sense vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS3 source_sense vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS4 source_sense vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS5 source_sense vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS6 source_sense vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS7 source_sense vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS8 source_sense vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS9 source_sense vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS10 source_sense vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

XTR1 source_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR2 source_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR3 source_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR4 source_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR5 source_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR6 source_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR7 source_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR8 source_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR9 source_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR10 source_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode loads, two 3/2 units a side, long and narrow to cut the mirror error at high vdd
XDS1 diode_sense diode_sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDS2 diode_sense diode_sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDR1 diode_ref diode_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDR2 diode_ref diode_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* mirror, three units against the reference side's two
* Units, not one 3-finger device: the kit scales the corner threshold shift by total width.
XMM1 vcmfb diode_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMM2 vcmfb diode_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMM3 vcmfb diode_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* vcmfb diode, two load fingers at 15 uA
XNV1 vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XNV2 vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

.ends ota_cmfb
