* ota_core: PMOS input pair with the CMFB-controlled NMOS load
.subckt ota_core vdd vss inp inn o1p o1n vbp vcmfb

* tail, 30 vbp units, 60 uA
* Separate 4/1 units, as in the bias block: wider fingers land in another model bin, and
* one wide device gets a smaller corner threshold shift than the unit it copies.
XTAIL1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL6 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL7 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL8 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL9 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL10 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL11 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL12 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL13 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL14 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL15 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL16 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL17 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL18 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL19 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL20 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL21 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL22 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL23 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL24 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL25 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL26 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL27 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL28 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL29 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL30 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair row, D A B B A A B B A D, 7.5 uA a finger
* The bodies sit on vdd. Their body effect raises the pair's Vsg at ff and hot, where the
* tail has Vsd to spare, so the pair stays saturated at a low input common mode, and it
* costs little at ss and cold, where the tail is short. Abutted single fingers put every
* A-B boundary on the tail, so each end A finger's outer drain, and the dummy diffusion it
* shares, is o1p. The dummies are written as drawn, off with both sides on o1p.
XPD1 o1p vdd o1p vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ row-end dummy
XPA1 o1p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 150 um2 a side for offset, gm/Id near 12
XPB1 o1n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ matched to A
XPB2 o1n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ matched to A
XPA2 o1p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ as A
XPA3 o1p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ as A
XPB3 o1n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ matched to A
XPB4 o1n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ matched to A
XPA4 o1p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ as A
XPD2 o1p vdd o1p vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ row-end dummy

* load row, D A B B A A B B A D, all of it on vcmfb, dummies as in the pair row
* L is 4 rather than 1.5 because the stage-1 gain fell to 33.8 dB at ff_hot with the
* shorter load. The vcmfb diode in ota_cmfb must use the same L=4 and W=7.5 fingers.
XND1 o1p vss o1p vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ row-end dummy
XNA1 o1p vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ long for stage-1 gain
XNB1 o1n vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matched to A
XNB2 o1n vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matched to A
XNA2 o1p vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as A
XNA3 o1p vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as A
XNB3 o1n vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matched to A
XNB4 o1n vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matched to A
XNA4 o1p vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as A
XND2 o1p vss o1p vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ row-end dummy

.ends ota_core
