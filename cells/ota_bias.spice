* ota_bias: cascoded NMOS reference making the vbp bias line
* The vbp loop closes at the vbp units' gates, which come out on their own pin so that a
* loop-break bench can open it there. The top joins vbp_units to vbp.
* Resistor lengths are the ones that Magic extracts from the drawn serpentines.
.subckt ota_bias vdd vss ibias vbp vbp_units

* reference, 10 vbn units at 1 uA each
* Mirror devices are repeated W=4 nf=1 units because wide or multi-finger devices
* of the same model do not carry the unit current density.
XNREF0 ref_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNREF1 ref_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNREF2 ref_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNREF3 ref_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNREF4 ref_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNREF5 ref_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNREF6 ref_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNREF7 ref_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNREF8 ref_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNREF9 ref_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference cascode, 10 units like the copy cascode
XNREFC0 vbn ibias ref_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNREFC1 vbn ibias ref_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNREFC2 vbn ibias ref_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNREFC3 vbn ibias ref_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNREFC4 vbn ibias ref_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNREFC5 vbn ibias ref_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNREFC6 vbn ibias ref_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNREFC7 vbn ibias ref_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNREFC8 vbn ibias ref_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNREFC9 vbn ibias ref_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* self-biased cascode gate
* About 35 kohm carries the 10 uA reference and places ref_drain at 0.25 to 0.33 V,
* close to the 0.25 V drain of the users. This needs no extra branch and no start-up.
XRCAS ibias vbn vss sky130_fd_pr__res_high_po_0p35 l=33.99

* copy into the vbp branch, 9 units (with XNCASP, 10 uA for 5 vbp units)
XNCOPY0 copy_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCOPY1 copy_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCOPY2 copy_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCOPY3 copy_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCOPY4 copy_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCOPY5 copy_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCOPY6 copy_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCOPY7 copy_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCOPY8 copy_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* copy cascode, 9 units
XNCOPYC0 pcas_out ibias copy_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCOPYC1 pcas_out ibias copy_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCOPYC2 pcas_out ibias copy_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCOPYC3 pcas_out ibias copy_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCOPYC4 pcas_out ibias copy_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCOPYC5 pcas_out ibias copy_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCOPYC6 pcas_out ibias copy_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCOPYC7 pcas_out ibias copy_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCOPYC8 pcas_out ibias copy_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS cascode gate sink, 1 uA, long L to stay flat with supply
XNCASP vcasp vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* vbp units, 4 x 2 uA
* Their drains are held 0.50 to 0.61 V below vdd, near the 0.5 V of the users. A plain
* diode would sit at its Vsg (0.39 to 0.77 V over the corners) and miss by up to 5 %.
XPSRC0 pdrain vbp_units vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPSRC1 pdrain vbp_units vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPSRC2 pdrain vbp_units vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPSRC3 pdrain vbp_units vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drain-holding cascode, own well, quarter density for Vds margin at ff_hot
XPCAS pcas_out vcasp pdrain pdrain sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=4 ad=18.56 as=18.56 pd=130.3 ps=130.3

* diode unit feeding the two resistors below vbp
XPDIODE vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate drop, about 0.46 Mohm at 1 uA
XRCASP vbp vcasp vss sky130_fd_pr__res_high_po_0p35 l=459.96

* level shift from pcas_out up to vbp
* The vbp gates sit above pdrain at ff_hot, where Vsg is only 0.39 V. About 0.35 V of
* shift keeps XPCAS saturated there and still leaves pcas_out at 0.46 V at ss_cold.
XRSHIFT vbp pcas_out vss sky130_fd_pr__res_high_po_0p35 l=369.99

* shift bypass, about 0.3 pF, bottom plate on vbp
* Without it the vbp impedance peaks at twice its low-frequency value near 12 MHz,
* because the shift resistor and the pcas_out capacitance add a pole to the vbp loop.
XCSHIFT pcas_out vbp sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends ota_bias
