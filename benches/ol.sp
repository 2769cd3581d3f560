abate-skew open-loop differential gain and input offset at vcmi
.include cells/ota.spice
.include benches/lib/supplies.spice
.include benches/lib/ol_fixture.spice

.control
op
let offset_mv = -1000 * v(servo)
echo "offset_mv = $&offset_mv"
let tail_ua = 1e6 * abs(@m.xdut.xsplit.xcore.xtail.msky130_fd_pr__pfet_01v8_lvt[id])
echo "tail_ua = $&tail_ua"
* saturation margins, |Vds| - |Vdsat|, the lower of each matched pair
let m0 = 1000 * (abs(@m.xdut.xsplit.xcore.xpa1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xsplit.xcore.xpa1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m1 = 1000 * (abs(@m.xdut.xsplit.xcore.xpb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xsplit.xcore.xpb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_pair_mv = m0
if m1 < m0
  let sat_pair_mv = m1
end
echo "sat_pair_mv = $&sat_pair_mv"
let m0 = 1000 * (abs(@m.xdut.xsplit.xcore.xtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xsplit.xcore.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_tail_mv = m0
echo "sat_tail_mv = $&sat_tail_mv"
let m0 = 1000 * (abs(@m.xdut.xsplit.xcore.xna1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsplit.xcore.xna1.msky130_fd_pr__nfet_01v8[vdsat]))
let m1 = 1000 * (abs(@m.xdut.xsplit.xcore.xnb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsplit.xcore.xnb1.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_load_mv = m0
if m1 < m0
  let sat_load_mv = m1
end
echo "sat_load_mv = $&sat_load_mv"
let m0 = 1000 * (abs(@m.xdut.xsplit.xstage2.xdrivep.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xsplit.xstage2.xdrivep.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let m1 = 1000 * (abs(@m.xdut.xsplit.xstage2.xdriven.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xsplit.xstage2.xdriven.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let sat_m6_mv = m0
if m1 < m0
  let sat_m6_mv = m1
end
echo "sat_m6_mv = $&sat_m6_mv"
let m0 = 1000 * (abs(@m.xdut.xsplit.xstage2.xsourcep.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xsplit.xstage2.xsourcep.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m1 = 1000 * (abs(@m.xdut.xsplit.xstage2.xsourcen.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xsplit.xstage2.xsourcen.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_m7_mv = m0
if m1 < m0
  let sat_m7_mv = m1
end
echo "sat_m7_mv = $&sat_m7_mv"
let m0 = 1000 * (abs(@m.xdut.xsplit.xcmfb.xms.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xsplit.xcmfb.xms.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let m1 = 1000 * (abs(@m.xdut.xsplit.xcmfb.xmr.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xsplit.xcmfb.xmr.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let sat_err_mv = m0
if m1 < m0
  let sat_err_mv = m1
end
echo "sat_err_mv = $&sat_err_mv"
let m0 = 1000 * (abs(@m.xdut.xsplit.xcmfb.xts1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsplit.xcmfb.xts1.msky130_fd_pr__nfet_01v8[vdsat]))
let m1 = 1000 * (abs(@m.xdut.xsplit.xcmfb.xtr1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsplit.xcmfb.xtr1.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_err_tail_mv = m0
if m1 < m0
  let sat_err_tail_mv = m1
end
echo "sat_err_tail_mv = $&sat_err_tail_mv"
ac lin 1 1 1
let gain_db = db(v(outp) - v(outn))
echo "gain_db = $&gain_db"
let meets_66db_6mv = 0
if gain_db >= 66
  if abs(op1.offset_mv) <= 6
    let meets_66db_6mv = 1
  end
end
echo "meets_66db_6mv = $&meets_66db_6mv"
.endc
.end
