* ota_chop: input and o1 choppers, crossed while chop is high
.subckt ota_chop vdd vss chop inp inn gp gn o1p_core o1n_core o1p o1n

* chop buffers
* chopd trails chopb by one gate delay, so both paths conduct for a moment at each change.
* That is harmless in phi1, the only phase in which chop moves, since both top plates sit at
* vcmi and o1 is equalised.
XINVN1 chopb chop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVP1 chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINVN2 chopd chopb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVP2 chopd chopb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input chopper, transmission gates
* The top plates swing from about 0.1 to 1.05 V in hold. At ss_cold the nfet is nearly off
* above 0.8 V while the pfet is barely on below 0.9 V, and both halves are sized for that gap.
XISPN inp chopb gp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ with the pfet, 0.90 kohm at 0.84 V, ss_cold
XISPP inp chopd gp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ the first cut, 4/0.15 with 8/0.35, gave 2.97 kohm at 0.9 V
XISNN inn chopb gn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
XISNP inn chopd gn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XIXPN inp chopd gn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
XIXPP inp chopb gn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XIXNN inn chopd gp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
XIXNP inn chopb gp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* o1 chopper, nfets alone
* o1 stays between 0.40 and 0.66 V through the steps and resets, where a pfet_01v8_lvt at
* 1.62 V has too little Vsg to add anything.
XOSP o1p_core chopb o1p vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=8.12 as=8.12 pd=57.16 ps=57.16 $ 184 ohm at 0.75 V at ss_hot; 12/0.15 gave 416 ohm at ss_cold
XOSN o1n_core chopb o1n vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=8.12 as=8.12 pd=57.16 ps=57.16
XOXP o1p_core chopd o1n vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=8.12 as=8.12 pd=57.16 ps=57.16
XOXN o1n_core chopd o1p vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=8.12 as=8.12 pd=57.16 ps=57.16

.ends ota_chop
