abate-skew chopper switch on-resistance, input switches and o1 switches, both chop states
.include cells/ota_chop.spice

* sweeps: the top plates from 0 to 1.2 V, against 136 to 983 mV in sh (top_min_mv and
* top_max_mv, corners and range ends); o1 from 0.3 to 0.75 V, against 0.40 to 0.66 V in
* sh through the steps and the resets
Vdd vdd 0 {vdd}
Vchop_high chop_high 0 {vdd}
Xlow vdd 0 0 in_low inn_low gp_low gn_low o1pc_low o1nc_low o1p_low o1n_low ota_chop
Xhigh vdd 0 chop_high in_high inn_high gp_high gn_high o1pc_high o1nc_high o1p_high o1n_high ota_chop

* input switches: inp at the sweep, the switch's far end 1 mV below it through a meter, and
* the other nodes at the sweep
Vin in 0 0
Ein_low in_low 0 in 0 1
Einn_low inn_low 0 in 0 1
Egn_low gn_low 0 in 0 1
Egp_low gp_meter_low 0 in 0 1
Vgp_low gp_meter_low gp_low 1m
Ein_high in_high 0 in 0 1
Einn_high inn_high 0 in 0 1
Egp_high gp_high 0 in 0 1
Egn_high gn_meter_high 0 in 0 1
Vgn_high gn_meter_high gn_high 1m

* o1 switches, the same way from the core's side to stage 2's
Vo1 o1 0 0.5
Eo1pc_low o1pc_low 0 o1 0 1
Eo1nc_low o1nc_low 0 o1 0 1
Eo1n_low o1n_low 0 o1 0 1
Eo1p_low o1p_meter_low 0 o1 0 1
Vo1p_low o1p_meter_low o1p_low 1m
Eo1pc_high o1pc_high 0 o1 0 1
Eo1nc_high o1nc_high 0 o1 0 1
Eo1p_high o1p_high 0 o1 0 1
Eo1n_high o1n_meter_high 0 o1 0 1
Vo1n_high o1n_meter_high o1n_high 1m

.control
dc vin 0 1.2 0.01
let rin_low = 1m / abs(i(vgp_low))
let rin_high = 1m / abs(i(vgn_high))
let ron_in_max_kohm = vecmax(rin_low) / 1k
if vecmax(rin_high) / 1k > ron_in_max_kohm
  let ron_in_max_kohm = vecmax(rin_high) / 1k
end
meas dc rin_vcmi find rin_low at=0.52
let ron_in_vcmi_kohm = rin_vcmi / 1k
echo "ron_in_max_kohm = $&ron_in_max_kohm"
echo "ron_in_vcmi_kohm = $&ron_in_vcmi_kohm"
wrdata ron_in.dat rin_low rin_high

dc vo1 0.3 0.75 0.01
let ro1_low = 1m / abs(i(vo1p_low))
let ro1_high = 1m / abs(i(vo1n_high))
let ron_o1_max_ohm = vecmax(ro1_low)
if vecmax(ro1_high) > ron_o1_max_ohm
  let ron_o1_max_ohm = vecmax(ro1_high)
end
echo "ron_o1_max_ohm = $&ron_o1_max_ohm"
wrdata ron_o1.dat ro1_low ro1_high
.endc
.end
