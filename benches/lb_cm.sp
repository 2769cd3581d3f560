abate-skew common-mode loop in hold, broken at o1 by double injection in common mode
.include cells/ota.spice
* the blocks, which a configuration that lists them replaces with its own
.include cells/ota_bias.spice
.include cells/ota_chop.spice
.include cells/ota_core.spice
.include cells/ota_stage2.spice
.include cells/ota_cmfb.spice
.include benches/lib/sh_switches.spice
.include benches/lib/sh_network.spice
.include benches/lib/chop_low.spice
.include benches/lib/supplies.spice
.include benches/lib/hold_loop.spice

* the network's outputs are the OTA's own here
Xdut vdd vdd 0 ibias vocm vcmi inp inn loadp loadn o1p o1n o1p_s2 o1n_s2 rst chop ota_split

* o1 equaliser off, as in hold
Vrst rst_src 0 0
Rrst rst_src rst 100

* injections, in phase on the two sides: forward into the second stage, return from the core
Vinjp o1p_s2 o1p dc 0 ac 1
Vinjn o1n_s2 o1n dc 0 ac 1
Iinjp 0 o1p_s2 dc 0 ac 0
Iinjn 0 o1n_s2 dc 0 ac 0

.control
op
let vin_cm_mv = 500 * (v(inp) + v(inn))
let vout_cm_mv = 500 * (v(loadp) + v(loadn))
let tail_vsd_mv = 1000 * (v(vdd) - v(xdut.xcore.tail))
echo "vin_cm_mv = $&vin_cm_mv"
echo "vout_cm_mv = $&vout_cm_mv"
echo "tail_vsd_mv = $&tail_vsd_mv"
ac dec 40 1 1e10
let tv = -(v(o1p) + v(o1n)) / (v(o1p_s2) + v(o1n_s2))
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 40 1 1e10
let iret = -(i(vinjp) + i(vinjn))
let ti = -iret / (2 + iret)
wrdata loop.dat ac1.tv ti
.endc
.end
