# abate-skew datasheet

abate-skew is a fully differential two-stage Miller OTA with resistive common-mode feedback,
built from the SKY130 devices of `sky130_fd_pr`. It is the amplifier of the flip-around
sample-and-hold in the 10-bit housekeeping SAR ADC, where it settles a 0.8 V differential
step into 1 pF sampling capacitors and 2 pF of load a side to 0.05 % within 300 ns, from 1.62
to 1.98 V and -40 to 85 C. In the whole run below it holds at least 71.3 dB of open-loop gain
at every corner and draws 0.72 mW at typical.

The first stage is a pfet_01v8_lvt pair (four 25/1.5 fingers a side) on a 60 uA tail, with
an nfet_01v8 load whose gate line (vcmfb) is driven by the CMFB. The pair and its load are
drawn as abutted D A B B A A B B A D rows with a dummy at each end, inside one guard ring, so
that a linear threshold gradient cancels to first order. Each output is an nfet_01v8_lvt
common-source stage on a 105 uA source load, compensated by 3.75 pF of cap_mim_m3_1 in
series with about 850 ohm of res_high_po. The CMFB senses the output common mode through
2 Mohm resistors bypassed by MIM capacitors and takes its reference current from a replica of
the input branch, so that the load's nominal current follows the tail's at every corner.

| Block | Contents | View in the results |
|---|---|---|
| `ota_bias` | cascoded NMOS mirror fed by ibias, vbn and vbp lines | schematic |
| `ota_core` | tail, input pair and first-stage load | extracted from its layout |
| `ota_stage2` | output stages, Miller compensation, o1 equaliser | schematic |
| `ota_cmfb` | output CM sense, error pair, replica reference, vcmfb diode | schematic |
| `ota` | the top level, with estimated wire loads between the blocks | |

## Pins

| Pin | Type | Description |
|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V |
| `vss` | ground | also the substrate |
| `ibias` | current input | 10 uA into the pin, from a source referred to vdd |
| `vocm` | analog input | output common-mode reference, 0.9 V, sinks about 1 uA |
| `inp`, `inn` | analog inputs | common mode at `vcmi` = 0.6 V, set by the S/H's top-plate switches |
| `outp`, `outn` | analog outputs | common mode at `vocm`, 0.8 V differential full scale |
| `rst` | logic input | o1 equaliser, high in phi1 (vdd level), low elsewhere |

`outp` rises with `inp`. In the S/H each sampling capacitor feeds back from one output to the
opposite input (outp to inn, outn to inp).

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V | |
| Temperature | -40 | 27 | 85 | C | |
| Bias current into ibias | | 10 | | uA | benches drive it through 10 Mohm and 0.1 pF, as a current DAC output |
| vocm | | 0.9 | | V | benches drive it through 1 kohm |
| Input common mode (vcmi) | | 0.6 | | V | must be 2/3 of vocm, see below |
| Output common mode | | vocm | | V | |
| Output swing a side | vocm - 0.4 | | vocm + 0.4 | V | 0.8 V differential, as characterised |
| Sampling capacitor a side | | 1 | | pF | cap_mim_m3_1, flip-around feedback |
| Load a side | | 2 | | pF | cap_mim_m3_1 to vss |

The process corners are tt, ss at 1.62 V and ff at 1.98 V, with the kit's resistors and
capacitors moved along with the transistors (high with ss, low with ff). The skewed processes
sf and fs and the other supply and passive combinations are covered by the crossings below.

The input common mode sits inside the lvt pair's input window at every corner. The nearest
edge is the top one at ss_cold, 182 mV above `vcmi` (row `input_window`, whole run). The
window is where the pair's differential transconductance stays within 3 dB of its peak, and
at ss_cold it runs from -0.17 to 0.78 V (`make icmr`, schematic). Keep `vcmi` near 0.6 V. A
lower level pulls the top plates towards ground in hold, and a higher one starves the tail,
which has only 253 mV of Vsd at ss_cold.

## Biasing

The block needs one 10 uA current into `ibias`, from which the bias block makes every other
bias. The design currents at typical are 60 uA in the tail, 105 uA in each output stage and
10 uA in each side of the CMFB's error pair (the operating point in the design notes,
schematic). The tail current moves with its Vsd, from 53.3 uA at ss_cold to 64.4 uA at
ff_hot (`ol`, whole run), and the replica in the CMFB follows it.

`vocm` sets the output common mode. It drives a divider of three equal res_high_po resistors
(about 1 uA), whose two-thirds tap holds the gates of the replica's pair fingers. The replica
therefore models the input branch correctly only when `vcmi` is 2/3 of `vocm`, as it is in the
S/H (0.6 V against 0.9 V). Drive both from low-impedance references and move them together.

## Clocking in the S/H

The S/H runs on three phases from the ADC's clock generator, of which phi1 and phi2 never
overlap. The o1 equaliser input `rst` is driven from phi1 and is released with it.

| Phase | What is closed | Bench timing |
|---|---|---|
| phi1 (sample and reset) | bottom plates to the inputs, outp to outn, and the o1 equaliser through `rst` | 200 ns |
| phi1e (early sample) | top plates to `vcmi` | rises with phi1, falls 1 ns before it |
| phi2 (hold) | bottom plates to the outputs (flip-around) | 400 ns, rises 2 ns after phi1 falls |

The period in the benches is 604 ns. Every clock is a 0.5 ns ramp through 100 ohm, buffered
by two sky130_fd_sc_hd__inv_2, and the switches are kit transmission gates (nfet_01v8_lvt
8/0.15 with pfet_01v8_lvt 16/0.35) except the top-plate switch, an nfet_01v8_lvt 2/0.15.

At the end of a sample the order must be this: phi1e opens the top plates, then phi1 and
`rst` fall together, then phi2 closes the feedback. The output short in phi1 throws the two
first-stage outputs (o1p, o1n) apart through the Miller capacitors, and the equaliser
(nfet_01v8_lvt 2/0.15 between o1p and o1n) pulls them back together before hold. Before the
equaliser was added, o1p - o1n was still 305 mV at the end of phi1 and the held value
remembered the previous sample by 0.072 % (`sh` at tt, schematic, as recorded in the design
notes). With it, o1p - o1n is below 0.1 uV at the end of every phi1 (`o1_reset_mv`, whole
run). Because it opens after the top plates, its channel charge reaches both sides alike and
does not enter the sample. `rst` must be low for the whole of phi2, since a closed equaliser
shorts the first stage. Outside the S/H (open loop, loop-break tests) it is held low.

The amplifier starts by itself. With the supply, `ibias` and the references ramped from zero
in 1 us, the clocks running from phi2 and discharged capacitors, the output common mode is
within 2.2 mV of `vocm` 10 us later at every corner (`startup`, whole run).

## Runs

Every result below names one of these runs or a run recorded in the design notes. In all of
them `ota_core` is simulated from its drawn layout, extracted by Magic with capacitance only,
and the other three blocks from their schematics with estimated wire loads between the
blocks, in the S/H of kit switches and capacitors. "Extracted core" in the tables means this
netlist. The benches `icmr` and `ron` hold kit devices alone and `lb_vbp` holds `ota_bias`
alone, so their figures are schematic.

| Run | Command | What it holds | Time |
|---|---|---|---|
| whole run | `signoff run signoff/ota.toml` | every bench at the five corners, 100 mismatch samples at ss_cold, the planted faults | 4 min 38 s on eight cores, in CI |
| core run | `signoff run signoff/ota_core.toml` | DRC, LVS and extraction of the core, `gain_core` | 9 s |
| crossings run | `make crossings` | `ol`, `lb_dm`, `lb_cm`, `sh` and `startup` at fourteen crossings, in `build/crossings` | 13 min 29 s |
| datasheet runs | `make datasheet` | the runs behind the plots, in `build/datasheet` | 14 s, 79 s, 126 s |
| startup mismatch run | `signoff sim signoff/ota.toml startup --corner ss_cold --samples 40 -j 2 --out build/datasheet/startup_mismatch` | 40 mismatch samples of `startup` at ss_cold | 10 min 23 s |

## Results

These are the figures of the whole run at the five corners. Limits in bold are the
specification's, and those marked (stretch) gate nothing. The other limits are rows that the
project added.

| Parameter | Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit | Source |
|---|---|---|---|---|---|---|---|---|---|
| Open-loop DC gain | `gain` | **>= 66** | 72.21 | 72.28 | 71.75 | 72.66 | 71.31 | dB | extracted core |
| Gain at typical | `gain_typical` | **>= 72** (stretch) | 72.21 | | | | | dB | extracted core |
| Differential-loop phase margin | `pm_diff` | **>= 55** | 79.11 | 80.82 | 78.98 | 79.01 | 77.07 | deg | extracted core |
| Differential-loop crossover | | | 9.40 | 10.25 | 7.86 | 11.94 | 8.97 | MHz | extracted core |
| CM-loop phase margin | `pm_cm` | **>= 50** | 59.69 | 66.48 | 63.57 | 55.38 | 52.14 | deg | extracted core |
| CM-loop crossover | | | 4.73 | 3.71 | 3.50 | 6.25 | 5.40 | MHz | extracted core |
| Settling of 0.8 V to 0.05 %, worse polarity | `settle` | **<= 300** | 129.4 | 135.8 | 151.4 | 106.3 | 124.2 | ns | extracted core |
| Settling of 0.4 V to 0.4 mV (0.1 %) | | | 101.0 | 103.6 | 120.4 | 80.6 | 97.8 | ns | extracted core |
| Held output against 0.8 V | `main`, `main_typical` | **<= 0.5** | 0.054 | 0.051 | 0.057 | 0.055 | 0.063 | % | extracted core |
| Half against full-scale gain error | `linearity` | <= 0.05 | 0.0002 | 0.0001 | 0.0042 | 0.0014 | 0.0015 | % | extracted core |
| Memory of the previous sample | `memory` | <= 0.05 | 4.5e-7 | 2.3e-6 | 2.8e-7 | 3.4e-7 | 2.1e-7 | % | extracted core |
| Lowest top-plate voltage | `top_plate_floor` | >= 50 | 260 | 226 | 227 | 273 | 290 | mV | extracted core |
| Output CM 10 us after power-up | `startup` | **<= 10** | 0.22 | 2.18 | 1.65 | 0.70 | 1.71 | mV | extracted core |
| Output CM error, open loop | | | 0.30 | 1.74 | 1.46 | 0.78 | 1.75 | mV | extracted core |
| Power, bias current included | `power` | **<= 1** (tt) | 0.724 | 0.607 | 0.626 | 0.835 | 0.832 | mW | extracted core |
| Input noise at 100 kHz, estimated from .noise | `noise` | **<= 40** (stretch) | 23.6 | 20.5 | 25.3 | 21.3 | 26.0 | nV/rtHz | extracted core |
| Offset shift, 0.5 mV/um gradient | `gradient` | **<= 0.25** | 0.018 | 0.022 | 0.015 | 0.023 | 0.015 | mV | extracted core |
| vcmi inside the pair's input window | `input_window` | >= 100 | 551 | 182 | 391 | 644 | 486 | mV | schematic |
| S/H switch on-resistance, 0 V to vdd | `switch_ron` | <= 2 | 0.47 | 1.56 | 0.82 | 0.28 | 0.33 | kohm | schematic |
| vbp bias-loop phase margin | `pm_vbp` | >= 45 | 104.96 | 106.63 | 104.98 | 105.13 | 104.41 | deg | schematic |
| Model against transistors on settling, worse polarity | `model` | **<= 15** | 2.37 | 1.90 | 3.98 | 2.47 | 4.13 | % | model against extracted core |
| DC gain of the fitted model | `model_gain` | >= 66 | 72.21 | 72.28 | 71.75 | 72.66 | 71.31 | dB | model, fitted on extracted core |

The crossovers and the open-loop output CM error are printed by `lb_dm`, `lb_cm` and `ol`
beside their rows. The settling times are read against each hold phase's own final value. The
held output falls short of the sampled value by 0.051 to 0.063 %, a fixed gain error that the
ADC takes up. The power limit applies at typical, and the other corners are given for
information. All three planted faults of the whole run are caught: a Miller capacitor tied
to the other output fails `pm_diff`, the pair's fingers grouped apart in the layout script
fail `gradient`, and the CMFB's sensing resistors typed as 20 kohm instead of 2 Mohm fail
`gain` and `model_gain` (63.1 dB at ff_hot in both).

![Differential loop gain](loop_dm.png)

The differential return ratio, broken at the outputs in hold, at tt and at ff_hot, the
corner of the lowest `pm_diff` (datasheet run `signoff sim signoff/ota.toml lb_dm lb_cm
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/datasheet/loops`, extracted core).

![Common-mode loop gain](loop_cm.png)

The common-mode return ratio, broken at o1 in common mode, at tt and at ff_hot, the corner of
the lowest `pm_cm` (the same datasheet run, extracted core).

![S/H step and settling error](sh_settling.png)

The S/H at tt. The upper plot is the differential output over the whole sequence of steps,
and the lower one the error of each full-scale step against the 0.05 % band (datasheet run
`signoff sim signoff/ota.toml sh --corner tt -j 1 --out build/datasheet/sh`, extracted
core).

## Mismatch

The offset rows are judged over fixed-seed mismatch samples at ss_cold (1.62 V, ss, -40 C),
where the specification sets them and where the tail has the least headroom.

| Parameter | Row | Limit | Result | Source |
|---|---|---|---|---|
| Input offset sigma, 100 samples | `offset_sigma` | **<= 2 mV** | 1.21 mV | extracted core, whole run |
| First 40 samples with 66 dB and 6 mV | `yield_40` | **>= 38 of 40** | 40 | extracted core, whole run |
| First 40 samples with the output CM within 10 mV | `vocm_mismatch` | >= 38 of 40 | 39 | extracted core, whole run |
| Offset over 100 samples | | | -2.87 to 2.93 mV | extracted core, datasheet run |
| Open-loop output CM error over 100 samples | | | 2.79 mV sigma, 12.8 mV worst | extracted core, datasheet run |
| Gain over 100 samples | | | 72.13 to 72.40 dB | extracted core, datasheet run |

The datasheet run is `signoff sim signoff/ota.toml ol --corner ss_cold --samples 100 -j 2
--out build/datasheet/offset`, and it gives the same sigma as the whole run. The offset is
untrimmed. A linear gradient adds little to it, because the common-centroid rows cancel its
first-order term (0.023 mV at worst under 0.5 mV/um, row `gradient` above).

![Offset histogram](offset_ss_cold.png)

The input offset of the 100 samples at ss_cold (datasheet run above, extracted core).

## Crossings

The crossings run `ol`, `lb_dm`, `lb_cm`, `sh` and `startup` once at fourteen combinations
of the specification's ranges, outside CI. Their names give process, supply (lv for 1.62 V,
hv for 1.98 V) and temperature, so that fs_lv_hot is fs at 1.62 V and 85 C. They are ff at
1.62 V, ss at 1.98 V, and sf and fs at both supplies, each at both temperatures, with two
more that move the passives against the transistors: ss_rc_low (ss, 1.62 V, -40 C,
resistors and capacitors low) and ff_rc_high (ff, 1.98 V, 85 C, resistors and capacitors
high). Every row that these benches feed is met at every crossing. The table gives the worst
crossing of each figure (crossings run, extracted core).

| Parameter | Row | Limit | Worst | At | Range over the fourteen | Unit |
|---|---|---|---|---|---|---|
| Open-loop DC gain | `gain` | **>= 66** | 70.00 | fs_lv_hot | 70.00 to 72.85 | dB |
| Differential-loop phase margin | `pm_diff` | **>= 55** | 75.93 | ss_rc_low | 75.93 to 83.11 | deg |
| CM-loop phase margin | `pm_cm` | **>= 50** | 53.10 | ff_lv_hot | 53.10 to 66.26 | deg |
| Settling of 0.8 V to 0.05 % | `settle` | **<= 300** | 154.9 | ff_rc_high | 104.4 to 154.9 | ns |
| Held output against 0.8 V | `main` | **<= 0.5** | 0.074 | fs_lv_hot | 0.046 to 0.074 | % |
| Half against full-scale gain error | `linearity` | <= 0.05 | 0.016 | ff_lv_hot | 0.0002 to 0.016 | % |
| Memory of the previous sample | `memory` | <= 0.05 | 1.2e-4 | ss_hv_cold | 1.6e-7 to 1.2e-4 | % |
| Lowest top-plate voltage | `top_plate_floor` | >= 50 | 238 | ss_hv_hot | 238 to 277 | mV |
| Output CM 10 us after power-up | `startup` | **<= 10** | 4.61 | sf_lv_cold | 0.04 to 4.61 | mV |
| Power | `power` | **<= 1** (tt) | 0.831 | fs_hv_hot | 0.601 to 0.831 | mW |

The stretch gain of 72 dB, which the specification asks at typical alone, is missed at seven
crossings. The power limit, too, applies at typical, and the crossings' figures are given for
information.

## Layout and area

The core is drawn in Magic by `layout/ota_core.tcl` from the kit's device generators. It is
45.7 by 55.9 um (2569 um2, `ota_core.area_um2`) with 346 fF of wiring capacitance, passes
the kit's KLayout DRC deck and Magic's full rules with no violation, and matches LVS with 50
devices and 8 ports (core run). The tail row is at the top, the pair in its own n-well and
guard ring in the middle, and the load row at the bottom, all on one vertical axis.

![Layout of ota_core](ota_core_layout.png)

The drawn core from `make layout`, pictured by `make layout-png` (`doc/ota_core_layout.png`).

The other three blocks are not drawn yet, so the area of the whole amplifier is not known.
Their passives will set most of it. The schematics hold about 4100 um2 of MIM plates, 3700 um2
of which are the eight Miller plates, and about 6.5 mm of 0.35 um res_high_po, 4.3 mm of
which are the CMFB's sense resistors.

## Behavioural model

A Verilog-A model of the amplifier, `model/ota.va`, stands in for the transistors in system
simulation of the ADC and in records too long for transistors (full linearity, long spectra,
calibration). It is compiled with OpenVAF and loaded into ngspice as an OSDI module. Because
OpenVAF handles continuous-time Verilog-A only, the slew limit is written as a continuous tanh
function and the model has no events.

Its parameters are fitted per corner by `model/fit.py` from block simulations at the same
corner: the gain, the poles, the slew, the offset, the common-mode loop, and an input
capacitance on each side taken from the core's operating point. The input capacitance matters
here, because the pair's Cgs is comparable to the 1 pF sampling capacitor and lowers the
feedback factor. A model with ideal inputs settles much faster than the transistors at
ss_hot.

The `model` bench judges the fitted model against the transistor S/H on settling time. Row
`model` requires agreement within 15 % at every corner, and the project's row `model_gain`
requires the fitted gain to be at least 66 dB. A planted fault that types the CMFB's sensing
resistors as 20 kohm instead of 2 Mohm must fail both `gain` and `model_gain`. Use the model
at the corner it was fitted for, and in the same S/H.

At each corner the `model` bench fits the model, then runs the S/H twice with one
full-scale step of each sign, once on the transistors and once on the model, and compares
the settling times to 0.05 % (whole run, model fitted on the extracted core).

| Corner | Transistors, +0.8 V | Model, +0.8 V | Transistors, -0.8 V | Model, -0.8 V | Worse error |
|---|---|---|---|---|---|
| tt | 126.2 ns | 129.2 ns | 129.4 ns | 129.2 ns | 2.37 % |
| ss_cold | 134.2 ns | 136.7 ns | 135.8 ns | 136.7 ns | 1.90 % |
| ss_hot | 148.3 ns | 154.2 ns | 151.4 ns | 154.2 ns | 3.98 % |
| ff_cold | 102.6 ns | 103.6 ns | 106.3 ns | 103.6 ns | 2.47 % |
| ff_hot | 117.4 ns | 122.2 ns | 124.2 ns | 122.2 ns | 4.13 % |

The fitted elements at tt give an idea of their size: gm1 0.361 mS, i1max 31.4 uA, cc
3.80 pF, rz 830 ohm, gm2 1.80 mS, c1 2.30 pF, cin 0.544 pF a side (so a feedback factor of
about 0.65 in the S/H) and a CM crossover of 4.73 MHz (`model` bench at tt). The model's
first-stage current is exactly symmetrical, while the transistors settle the two signs 1 to
6 % apart. Its second pole is 1.25 to 1.35 times lower than the transistors', whose
transconductances lag in phase, so the model is 2 to 3 deg more stable in unity feedback.

To use it, run `make model` and take the `ota_model.spice` of the wanted corner from the
`model` bench's run folder. The README shows a deck.

## Known limits

- Only `ota_core` is drawn. The bias block, the output stages and the CMFB are simulated from
  their schematics with wire loads estimated at 0.1 fF/um, and the core's extraction holds
  capacitance only, with no wire resistance.
- The figures hold for the flip-around S/H with 1 pF sampling and 2 pF load capacitors a side,
  `vcmi` at 0.6 V and `vocm` at 0.9 V. Other feedback factors, loads and reference levels are
  not characterised.
- The CM loop has the least margin: `pm_cm` is 52.1 deg at ff_hot against its limit of 50 deg.
- The stretch gain of 72 dB is met at typical by 0.2 dB only. It is not asked at the other
  corners, where the gain falls to 71.3 dB (ff_hot) and at the crossings to 70.0 dB.
- With mismatch, the output common mode is not held to 10 mV in every sample. In the open-loop
  test at ss_cold 39 of the first 40 samples are within 10 mV, and the worst of 100 is 12.8 mV
  (datasheet run). After power-up, 40 samples of `startup` at ss_cold spread from 0.24 to
  14.7 mV with a sigma of 3.3 mV, and 2 of them are above 10 mV (startup mismatch run). The
  `startup` row itself is judged without mismatch.
- The offset, yield and output CM rows under mismatch are run at ss_cold alone.
- The noise figure is an estimate from .noise of the open-loop amplifier, not of the clocked
  S/H, because ngspice has no periodic noise analysis and its devices are silent in transient.
  A chopped version against flicker noise is later work.
- The Verilog-A model is fitted at the five corners in the S/H's operating point. It has no
  output clipping at the rails, no noise and no mismatch, and it holds the output common mode
  at `vocm` exactly at DC.
