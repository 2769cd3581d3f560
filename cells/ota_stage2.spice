* ota_stage2: NMOS common-source outputs with Miller compensation
.subckt ota_stage2 vdd vss o1p o1n outp outn vbp

* plus side
* The driver is the lvt flavour because its Vgs sets o1, and o1 sets the lower edge
* of the input CM window at ff_hot. The regular nfet moves that edge up by about 0.1 V.
XDRIVEP outp o1p vss vss sky130_fd_pr__nfet_01v8_lvt w=210 l=2 nf=21 ad=30.45 as=31.9 pd=215.8 ps=226.2 $ wide for low Vgs and gm; L=1.5 left 71.98 dB at tt
XSOURCEP outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08 $ 50 vbp units, 4 um fingers
XCCP1 outp millerp sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5 $ 4 plates make 3.75 pF
XCCP2 outp millerp sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
XCCP3 outp millerp sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
XCCP4 outp millerp sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
* Rz sits a little under (1 + CL/Cc)/gm6. A 1.2 kohm Rz left a pole-zero doublet
* near the crossover and settled about 10 ns slower at ss_hot.
XRZP millerp o1p vss sky130_fd_pr__res_high_po w=1.41 l=2.5 $ about 850 ohm with the head

* minus side
XDRIVEN outn o1n vss vss sky130_fd_pr__nfet_01v8_lvt w=210 l=2 nf=21 ad=30.45 as=31.9 pd=215.8 ps=226.2 $ as plus side
XSOURCEN outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08 $ as plus side
XCCN1 outn millern sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5 $ as plus side
XCCN2 outn millern sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
XCCN3 outn millern sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
XCCN4 outn millern sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
XRZN millern o1n vss sky130_fd_pr__res_high_po w=1.41 l=2.5 $ as plus side

.ends ota_stage2
