abate-skew input-referred differential noise, estimated from .noise
.include cells/ota.spice
.include benches/lib/supplies.spice
.include benches/lib/ol_fixture.spice
.include benches/lib/chop_low.spice

.control
op
noise v(outp, outn) vac lin 1 100e3 100e3
let vn_100k_nv = inoise_spectrum * 1e9
echo "vn_100k_nv = $&vn_100k_nv"
.endc
.end
