abate-skew differential loop in hold, broken at the outputs by double injection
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

Xdut vdd 0 ibias vocm vcmi inp inn outp outn rst chop ota

* o1 equaliser off, as in hold
Vrst rst_src 0 0
Rrst rst_src rst 100

* injections, antiphase on the two sides: forward into the network, return from the OTA
Vinjp loadp outp dc 0 ac 1
Vinjn loadn outn dc 0 ac 1 180
Iinjp 0 loadp dc 0 ac 0
Iinjn 0 loadn dc 0 ac 0 180

.control
op
let vin_cm_mv = 500 * (v(inp) + v(inn))
let tail_vsd_mv = 1000 * (v(vdd) - v(xdut.xsplit.xcore.tail))
echo "vin_cm_mv = $&vin_cm_mv"
echo "tail_vsd_mv = $&tail_vsd_mv"
ac dec 40 1 1e10
let tv = -(v(outp) - v(outn)) / (v(loadp) - v(loadn))
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 40 1 1e10
let iret = -(i(vinjp) - i(vinjn))
let ti = -iret / (2 + iret)
wrdata loop.dat ac1.tv ti
.endc
.end
