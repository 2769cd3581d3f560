* ota_core: PMOS input pair with the CMFB-controlled NMOS load
.subckt ota_core vdd vss inp inn o1p o1n vbp vcmfb

* tail, 60 uA
* Keep the 4 um finger width of the vbp unit. Wider fingers land in another model
* bin and the tail then carries about 20 % less than 30 units.
XTAIL tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28 $ 30 vbp units

* pair row, D A B B A A B B A D, 7.5 uA a finger
* The bodies sit on the tail node in their own n-well.
XPD1 tail vdd tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ row-end dummy
XPA1 o1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 150 um2 a side for offset, gm/Id near 12
XPB1 o1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ matched to A
XPB2 o1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ matched to A
XPA2 o1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ as A
XPA3 o1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ as A
XPB3 o1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ matched to A
XPB4 o1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ matched to A
XPA4 o1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ as A
XPD2 tail vdd tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ row-end dummy

* load row, D A B B A A B B A D, all of it on vcmfb
* L is 4 rather than 1.5 because the stage-1 gain fell to 33.8 dB at ff_hot with the
* shorter load. The vcmfb diode in ota_cmfb must use the same L=4 and W=7.5 fingers.
XND1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ row-end dummy
XNA1 o1p vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ long for stage-1 gain
XNB1 o1n vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matched to A
XNB2 o1n vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matched to A
XNA2 o1p vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as A
XNA3 o1p vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as A
XNB3 o1n vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matched to A
XNB4 o1n vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matched to A
XNA4 o1p vcmfb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as A
XND2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ row-end dummy

.ends ota_core
