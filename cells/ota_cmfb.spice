* ota_cmfb: output CM sense, error pair and the vcmfb diode of the first-stage loads
.subckt ota_cmfb vdd vss outp outn vocm vcmi vcmfb vbp

* output CM sense, 2 Mohm a side
XRP1 outp tap_p1 vss sky130_fd_pr__res_high_po_0p35 l=536
XRP2 tap_p1 tap_p2 vss sky130_fd_pr__res_high_po_0p35 l=536
XRP3 tap_p2 tap_p3 vss sky130_fd_pr__res_high_po_0p35 l=536
XRP4 tap_p3 sense vss sky130_fd_pr__res_high_po_0p35 l=536
XRN1 outn tap_n1 vss sky130_fd_pr__res_high_po_0p35 l=536
XRN2 tap_n1 tap_n2 vss sky130_fd_pr__res_high_po_0p35 l=536
XRN3 tap_n2 tap_n3 vss sky130_fd_pr__res_high_po_0p35 l=536
XRN4 tap_n3 sense vss sky130_fd_pr__res_high_po_0p35 l=536

* sense bypass, 265 fF a side
XCP sense outp sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
XCN sense outn sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5

* error pair, 10 uA a side, eight 4/1 units each for matching
XMS1 diode_sense sense source_sense vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 diode_sense sense source_sense vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 diode_sense sense source_sense vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 diode_sense sense source_sense vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS5 diode_sense sense source_sense vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS6 diode_sense sense source_sense vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS7 diode_sense sense source_sense vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS8 diode_sense sense source_sense vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1 diode_ref vocm source_ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 diode_ref vocm source_ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3 diode_ref vocm source_ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4 diode_ref vocm source_ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR5 diode_ref vocm source_ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR6 diode_ref vocm source_ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR7 diode_ref vocm source_ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR8 diode_ref vocm source_ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The tail is split and the two sources are joined through about 11 kohm, which sets the CM
* transconductance with no DC drop at the sources. 6 kohm left pm_cm at 51.6 deg at ff_hot
* (lb_cm, core extracted); 11 kohm moves the crossover from 5.4 to 4.3 MHz there.
XRD source_sense source_ref vss sky130_fd_pr__res_high_po_0p35 l=12

* replica of the OTA's input branch, a third of it
* Ten vbp units feed two pair fingers at the core pair's current density, with their gates
* on vcmi, so the units sit at the tail's Vsd and carry a third of its current at every corner.
* Five units (10 uA) met the 60 uA budget but spread the output CM to 7.5 mV rms over 40
* samples at ss_cold (ol), against 5.2 mV with ten.
XRT1 rep_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT2 rep_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT3 rep_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT4 rep_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT5 rep_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT6 rep_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT7 rep_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT8 rep_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT9 rep_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT10 rep_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRF1 rep_gate vcmi rep_tail rep_tail sky130_fd_pr__pfet_01v8_lvt w=33.33 l=1.5 nf=1 ad=9.666 as=9.666 pd=67.24 ps=67.24
XRF2 rep_gate vcmi rep_tail rep_tail sky130_fd_pr__pfet_01v8_lvt w=33.33 l=1.5 nf=1 ad=9.666 as=9.666 pd=67.24 ps=67.24

* reference, 20 units of 4/4 at 1 uA under a cascode whose gate is on vocm
* The cascode has the error pair's density, so the units' drains sit at the pair's sources
* and the tails below copy them with no Vds error.
XRC1 rep_gate vocm rep_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC2 rep_gate vocm rep_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC3 rep_gate vocm rep_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC4 rep_gate vocm rep_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC5 rep_gate vocm rep_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC6 rep_gate vocm rep_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC7 rep_gate vocm rep_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC8 rep_gate vocm rep_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF1 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF2 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF3 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF4 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF5 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF6 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF7 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF8 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF9 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF10 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF11 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF12 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF13 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF14 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF15 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF16 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF17 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF18 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF19 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF20 rep_drain rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tails, 10 reference units a side
XTS1 source_sense rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS2 source_sense rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS3 source_sense rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS4 source_sense rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS5 source_sense rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS6 source_sense rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS7 source_sense rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS8 source_sense rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS9 source_sense rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS10 source_sense rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR1 source_ref rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR2 source_ref rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR3 source_ref rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR4 source_ref rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR5 source_ref rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR6 source_ref rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR7 source_ref rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR8 source_ref rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR9 source_ref rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTR10 source_ref rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode loads, two 3/2 units a side
* The reference side is degenerated by 0.2 V, which cuts its mismatch and channel-length
* error against the mirror by about 2.6. The sense side is not: degenerated, it could not
* carry the whole tail current with the outputs high at start-up, and the loads latched on.
XDS1 diode_sense diode_sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDS2 diode_sense diode_sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDR1 diode_ref diode_ref s_xdr1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRDR1 vdd s_xdr1 vss sky130_fd_pr__res_high_po_0p35 l=43
XDR2 diode_ref diode_ref s_xdr2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRDR2 vdd s_xdr2 vss sky130_fd_pr__res_high_po_0p35 l=43

* mirror, six units against the reference side's two, degenerated alike
* Its source resistors are 4.4 % shorter than the diodes'. This makes up for the error
* pair's drains sitting 0.2 V apart and for the loads' lower Vds against the vcmfb diode.
XMM1 vcmfb diode_ref s_xmm1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRMM1 vdd s_xmm1 vss sky130_fd_pr__res_high_po_0p35 l=41.1
XMM2 vcmfb diode_ref s_xmm2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRMM2 vdd s_xmm2 vss sky130_fd_pr__res_high_po_0p35 l=41.1
XMM3 vcmfb diode_ref s_xmm3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRMM3 vdd s_xmm3 vss sky130_fd_pr__res_high_po_0p35 l=41.1
XMM4 vcmfb diode_ref s_xmm4 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRMM4 vdd s_xmm4 vss sky130_fd_pr__res_high_po_0p35 l=41.1
XMM5 vcmfb diode_ref s_xmm5 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRMM5 vdd s_xmm5 vss sky130_fd_pr__res_high_po_0p35 l=41.1
XMM6 vcmfb diode_ref s_xmm6 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRMM6 vdd s_xmm6 vss sky130_fd_pr__res_high_po_0p35 l=41.1

* vcmfb diode, four load fingers at 30 uA
* Twice the fingers and current of a 2:8 diode-to-load ratio, for the same CM loop gain,
* move the vcmfb pole up. With two fingers pm_cm was 49.0 deg at ff_hot on the extracted core.
XNV1 vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XNV2 vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XNV3 vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XNV4 vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

.ends ota_cmfb
