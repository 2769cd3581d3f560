abate-skew open-loop differential gain and input offset at vcmi
.include cells/ota.spice
* the other blocks, which a configuration that lists them replaces with its own
.include cells/ota_bias.spice
.include cells/ota_chop.spice
.include cells/ota_stage2.spice
.include cells/ota_cmfb.spice
.include benches/lib/supplies.spice
.include benches/lib/ol_fixture.spice
.include benches/lib/chop_low.spice

.control
op
let offset_mv = -1000 * v(servo)
echo "offset_mv = $&offset_mv"
let tail_ua = 1e6 * abs(i(vcore))
echo "tail_ua = $&tail_ua"

* output CM against vocm at the operating point
let vocm_dev_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vocm))
let vocm_err_mv = abs(vocm_dev_mv)
let vocm_within_10mv = 0
if vocm_err_mv <= 10
  let vocm_within_10mv = 1
end
echo "vocm_dev_mv = $&vocm_dev_mv"
echo "vocm_err_mv = $&vocm_err_mv"
echo "vocm_within_10mv = $&vocm_within_10mv"

* core headroom from its nets, since extraction renumbers its devices
let tail_vsd_mv = 1000 * (v(vdd) - v(xdut.xcore.tail))
let o1_high = v(o1p)
let o1_low = v(o1n)
if v(o1n) > v(o1p)
  let o1_high = v(o1n)
  let o1_low = v(o1p)
end
let pair_vsd_mv = 1000 * (v(xdut.xcore.tail) - o1_high)
let load_vds_mv = 1000 * o1_low
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "pair_vsd_mv = $&pair_vsd_mv"
echo "load_vds_mv = $&load_vds_mv"
* stage-2 and CMFB headroom from their pins, since extraction renumbers their devices
let out_high = v(outp)
let out_low = v(outn)
if v(outn) > v(outp)
  let out_high = v(outn)
  let out_low = v(outp)
end
let driver_vds_mv = 1000 * out_low
let source_vsd_mv = 1000 * (v(vdd) - out_high)
let vcmfb_mv = 1000 * v(xdut.vcmfb)
echo "driver_vds_mv = $&driver_vds_mv"
echo "source_vsd_mv = $&source_vsd_mv"
echo "vcmfb_mv = $&vcmfb_mv"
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
