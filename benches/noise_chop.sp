abate-skew input-referred differential noise from 1 Hz to 100 MHz, for the chopped-mode estimate
.include cells/ota.spice
.include benches/lib/supplies.spice
.include benches/lib/ol_fixture.spice
.include benches/lib/chop_low.spice

.control
op
noise v(outp, outn) vac dec 20 1 100e6
setplot noise1
let vn_1k_nv = inoise_spectrum[60] * 1e9
echo "vn_1k_nv = $&vn_1k_nv"
wrdata noise_chop.dat inoise_spectrum
.endc
.end
