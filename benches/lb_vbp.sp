abate-skew vbp bias loop, broken at the vbp units' gates by double injection
.include cells/ota_bias.spice
.include benches/lib/supplies.spice

Xbias vdd 0 ibias vbp vbp_units ota_bias

* injection: forward into the units' gates, return from the vbp line
Vinj vbp_units vbp dc 0 ac 1
Iinj 0 vbp_units dc 0 ac 0

* the vbp users, 4/1 units as in the blocks
.subckt vbp_users10 drain vbp vdd
X1 drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X2 drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X3 drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X4 drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X5 drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X6 drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X7 drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X8 drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X9 drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X10 drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends vbp_users10

* core tail (30) and CMFB replica (30), drains near the tail's level
Xtail1 tail vbp vdd vbp_users10
Xtail2 tail vbp vdd vbp_users10
Xtail3 tail vbp vdd vbp_users10
Xreplica1 tail vbp vdd vbp_users10
Xreplica2 tail vbp vdd vbp_users10
Xreplica3 tail vbp vdd vbp_users10
Vtail tail_src 0 {vcmi + 0.6}
Rtail tail_src tail 1k

* stage-2 sources, 50 a side, drains at vocm
Xsourcep1 outp vbp vdd vbp_users10
Xsourcep2 outp vbp vdd vbp_users10
Xsourcep3 outp vbp vdd vbp_users10
Xsourcep4 outp vbp vdd vbp_users10
Xsourcep5 outp vbp vdd vbp_users10
Xsourcen1 outn vbp vdd vbp_users10
Xsourcen2 outn vbp vdd vbp_users10
Xsourcen3 outn vbp vdd vbp_users10
Xsourcen4 outn vbp vdd vbp_users10
Xsourcen5 outn vbp vdd vbp_users10
Voutp outp_src 0 {vocm}
Routp outp_src outp 1k
Voutn outn_src 0 {vocm}
Routn outn_src outn 1k

* wire load of vbp, as in the top
Cw_vbp vbp 0 40f

.control
op
let vbp_vsg_mv = 1000 * (v(vdd) - v(vbp))
echo "vbp_vsg_mv = $&vbp_vsg_mv"
ac dec 40 1e3 1e10
let tv = -v(vbp) / v(vbp_units)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1e3 1e10
let iret = -i(vinj)
let ti = -iret / (1 + iret)
wrdata loop.dat ac1.tv ti
.endc
.end
