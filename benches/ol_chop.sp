abate-skew input offset in both chop states, and what is left after de-chopping
.include cells/ota.spice
* the other blocks, which a configuration that lists them replaces with its own
.include cells/ota_bias.spice
.include cells/ota_chop.spice
.include cells/ota_stage2.spice
.include cells/ota_cmfb.spice
.include benches/lib/supplies.spice
.include benches/lib/ol_fixture.spice
.include benches/lib/chop_low.spice

* servo clamp at about +-0.1 V
* Without it the op can settle with the OTA saturated and the servo tens of volts away, which
* happened with chop high on some ss_cold samples. The diodes' saturation current is held
* constant over temperature, because ngspice's default scaling made them conduct at 85 C and
* the op then failed at every hot crossing.
Dup servo clamp_up dclamp
Ddown clamp_down servo dclamp
Vup clamp_up 0 0.03
Vdown clamp_down 0 -0.03
.model dclamp d is=1e-15 n=0.1 xti=0 eg=0.01

.control
* An op that fails falls back to a transient one, which the servo's 1e6 F leaves unsettled.
* The differential output then shows it, so each state must null it within 1 uV.
op
let offset_low_mv = -1000 * v(servo)
let nulled_low_uv = 1e6 * abs(v(outp) - v(outn))
* variables, since the next op starts a plot of its own
set offset_low = $&offset_low_mv
set nulled_low = $&nulled_low_uv
let chop_high = v(vdd)
alter vchop dc = $&chop_high
op
let offset_high_mv = -1000 * v(servo)
let nulled_high_uv = 1e6 * abs(v(outp) - v(outn))
let chop_seen = v(xdut.xchop.chopd)

if $nulled_low > 1 or nulled_high_uv > 1
  echo "ol_chop: the servo left $nulled_low and $&nulled_high_uv uV on the output, not an op"
else
  * The ADC averages a pair of opposite states, so the first stage's own offset cancels.
  let offset_residual_mv = ($offset_low + offset_high_mv) / 2
  echo "offset_low_mv = $offset_low"
  echo "offset_high_mv = $&offset_high_mv"
  echo "offset_residual_mv = $&offset_residual_mv"
end
echo "chop_high_v = $&chop_seen"
.endc
.end
