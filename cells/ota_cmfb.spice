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

* sense load, 0.68 pF
* With the bypasses it makes a lag: the sense node follows the output CM fully below about
* 130 kHz and by a little under half near the CM crossover. The error pair then needs no
* degeneration, which doubles the CM loop's gain at DC for the same crossover and margin.
* We keep the lag this small so that the CM crossover stays above its phase valley (about
* 200 kHz) when the first-stage tail runs short.
XCG sense vss sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4

* error pair, 10 uA a side, eight 4/1 units each for matching, one tail
XMS1 diode_sense sense source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 diode_sense sense source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 diode_sense sense source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 diode_sense sense source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS5 diode_sense sense source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS6 diode_sense sense source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS7 diode_sense sense source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS8 diode_sense sense source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1 diode_ref vocm source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 diode_ref vocm source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3 diode_ref vocm source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4 diode_ref vocm source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR5 diode_ref vocm source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR6 diode_ref vocm source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR7 diode_ref vocm source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR8 diode_ref vocm source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica of the OTA's input branch, a sixth of it
* Five vbp units feed two pair fingers at the core pair's current density, with their gates
* on vcmi, so the units sit at the tail's Vsd and carry a sixth of its current at every corner.
XRT1 rep_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT2 rep_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT3 rep_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT4 rep_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT5 rep_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRF1 rep_gate vcmi rep_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16.67 l=1.5 nf=1 ad=4.834 as=4.834 pd=33.92 ps=33.92
XRF2 rep_gate vcmi rep_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16.67 l=1.5 nf=1 ad=4.834 as=4.834 pd=33.92 ps=33.92

* reference, 10 units of 4/4 at 1 uA under a cascode whose gate is on vocm
* The cascode has the error pair's density, so the units' drains sit at the pair's sources
* and the tails below copy them with no Vds error.
XRC1 rep_gate vocm rep_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC2 rep_gate vocm rep_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC3 rep_gate vocm rep_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC4 rep_gate vocm rep_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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

* tail, 20 reference units at 1 uA
XT1 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT3 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT4 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT5 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT6 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT7 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT8 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT9 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT10 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT11 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT12 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT13 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT14 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT15 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT16 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT17 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT18 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT19 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT20 source rep_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode loads, two 3/2 units a side
* The reference side is degenerated by 0.1 V, which cuts its mismatch and channel-length
* error against the mirror by about 1.8. With 0.2 V the error pair's reference side went into
* triode at ibias +20 % and vocm 0.95 V. The sense side has no degeneration, because with it
* that side could not carry the whole tail current with the outputs high at start-up, and the
* loads latched on.
XDS1 diode_sense diode_sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDS2 diode_sense diode_sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDR1 diode_ref diode_ref s_xdr1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRDR1 vdd s_xdr1 vss sky130_fd_pr__res_high_po_0p35 l=21.5
XDR2 diode_ref diode_ref s_xdr2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRDR2 vdd s_xdr2 vss sky130_fd_pr__res_high_po_0p35 l=21.5

* mirror, six units against the reference side's two, degenerated alike
* Its source resistors are 7.1 % shorter than the diodes'. This makes up for the error
* pair's drains sitting 0.2 V apart and for the loads' lower Vds against the vcmfb diode,
* and centres the output CM over the operating ranges at ss_cold, where it spreads most
* (-3.8 to +3.9 mV in ol and startup). 19.8 um left startup 4.3 mV high there.
XMM1 vcmfb diode_ref s_xmm1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRMM1 vdd s_xmm1 vss sky130_fd_pr__res_high_po_0p35 l=19.97
XMM2 vcmfb diode_ref s_xmm2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRMM2 vdd s_xmm2 vss sky130_fd_pr__res_high_po_0p35 l=19.97
XMM3 vcmfb diode_ref s_xmm3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRMM3 vdd s_xmm3 vss sky130_fd_pr__res_high_po_0p35 l=19.97
XMM4 vcmfb diode_ref s_xmm4 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRMM4 vdd s_xmm4 vss sky130_fd_pr__res_high_po_0p35 l=19.97
XMM5 vcmfb diode_ref s_xmm5 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRMM5 vdd s_xmm5 vss sky130_fd_pr__res_high_po_0p35 l=19.97
XMM6 vcmfb diode_ref s_xmm6 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRMM6 vdd s_xmm6 vss sky130_fd_pr__res_high_po_0p35 l=19.97

* vcmfb diode, four load fingers at 30 uA
* Twice the fingers and current of a 2:8 diode-to-load ratio, for the same CM loop gain,
* move the vcmfb pole up. With two fingers pm_cm was 49.0 deg at ff_hot on the extracted core.
XNV1 vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XNV2 vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XNV3 vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XNV4 vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

.ends ota_cmfb
