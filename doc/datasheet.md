# abate-skew datasheet

abate-skew is a fully differential two-stage Miller OTA with resistive common-mode feedback,
built from the SKY130 devices of `sky130_fd_pr`. It is the amplifier of the flip-around
sample-and-hold in the 10-bit housekeeping SAR ADC, where it settles a 0.8 V differential
step into 1 pF sampling capacitors and 2 pF of load a side to 0.05 % within 300 ns, from 1.62
to 1.98 V and -40 to 85 C. In the whole run below, with all four blocks extracted from their
layouts, it holds at least 71.3 dB of open-loop gain at every corner and draws 0.63 mW at
typical.

The first stage is a pfet_01v8_lvt pair (four 25/1.5 fingers a side) on a 60 uA tail, with
an nfet_01v8 load whose gate line (vcmfb) is driven by the CMFB. The pair and its load are
drawn as abutted D A B B A A B B A D rows with a dummy at each end, inside one guard ring, so
that a linear threshold gradient cancels to first order. Each output is an nfet_01v8_lvt
common-source stage on a 105 uA source load, compensated by 3.75 pF of cap_mim_m3_1 in
series with about 850 ohm of res_high_po. The CMFB senses the output common mode through
2 Mohm resistors bypassed by MIM capacitors and takes its reference current from a replica of
a sixth of the input branch, biased at `vcmi`, so that the load's nominal current follows the
tail's at every corner. A 1.35 pF capacitor on its sense node gives the CM loop twice the gain
at DC that it has at its crossover.

| Block | Contents | View in the results |
|---|---|---|
| `ota_bias` | cascoded NMOS mirror fed by ibias, making vbp | extracted from its layout |
| `ota_core` | tail, input pair and first-stage load | extracted from its layout |
| `ota_stage2` | output stages, Miller compensation, o1 equaliser | extracted from its layout |
| `ota_cmfb` | output CM sense, error pair, replica reference, vcmfb diode | extracted from its layout |
| `ota` | the top level, with estimated wire loads between the blocks | |

## Pins

| Pin | Type | Description |
|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V |
| `vss` | ground | also the substrate |
| `ibias` | current input | 10 uA into the pin, from a source referred to vdd |
| `vocm` | analog input | output common-mode reference, 0.9 V, gates only |
| `vcmi` | analog input | input common-mode reference, 0.6 V, the level of the S/H's top-plate switches, gates only |
| `inp`, `inn` | analog inputs | common mode at `vcmi`, set by the S/H's top-plate switches |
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
| vcmi | | 0.6 | | V | benches drive it through 100 ohm |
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
60 uA in the CMFB, of which 10 uA go to each side of its error pair (the operating point in the
design notes, schematic). The tail current moves with its Vsd, from 53.3 uA at ss_cold to
64.4 uA at ff_hot (`ol`, whole run), and the replica in the CMFB follows it.

`vocm` sets the output common mode and `vcmi` is the input common mode. Both drive gates only.
The CMFB's replica of the input branch has its pair fingers on `vcmi`, so that its tail units
see the core tail's Vsd. Give `vcmi` the level that the S/H's top-plate switches give the
inputs. The two references are independent of each other.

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
notes). With it, o1p - o1n is below 0.2 uV at the end of every phi1 (`o1_reset_mv`, whole
run). Because it opens after the top plates, its channel charge reaches both sides alike and
does not enter the sample. `rst` must be low for the whole of phi2, since a closed equaliser
shorts the first stage. Outside the S/H (open loop, loop-break tests) it is held low.

The amplifier starts by itself. With the supply, `ibias` and the references ramped from zero
in 1 us, the clocks running from phi2 and discharged capacitors, the output common mode is
within 1.7 mV of `vocm` 10 us later at every corner (`startup`, whole run).

## Runs

Every result below names one of these runs or a run recorded in the design notes. In all of
them the four blocks are simulated from their drawn layouts, extracted by Magic with
capacitance only, with estimated wire loads on the nets between the blocks, in the S/H of kit
switches and capacitors. "Extracted" in the tables means this netlist. The benches `icmr` and
`ron` hold kit devices alone, so their figures are schematic.

| Run | Command | What it holds | Time |
|---|---|---|---|
| whole run | `signoff run signoff/ota.toml` | every bench at the five corners, 100 mismatch samples of `ol` and 40 of `startup` at ss_cold, the planted faults | about 5 min on eight cores (219 s of rows, 69 s of faults) |
| block runs | `signoff run signoff/BLOCK.toml` for `ota_core`, `ota_stage2`, `ota_cmfb`, `ota_bias` | DRC, LVS and extraction of the block, its one row at the five corners | about 10 s each |
| crossings run | `make crossings` | `ol`, `lb_dm`, `lb_cm`, `sh` and `startup` at fourteen crossings, in `build/crossings` | 2 min 45 s on eight cores |
| datasheet runs | `make datasheet` | the runs behind the plots, in `build/datasheet` | 2 min 40 s (runs of 12, 51 and 86 s) |

## Results

These are the figures of the whole run at the five corners. Limits in bold are the
specification's, and those marked (stretch) gate nothing. The other limits are rows that the
project added.

| Parameter | Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit | Source |
|---|---|---|---|---|---|---|---|---|---|
| Open-loop DC gain | `gain` | **>= 66** | 72.21 | 72.28 | 71.75 | 72.66 | 71.31 | dB | extracted |
| Gain at typical | `gain_typical` | **>= 72** (stretch) | 72.21 | | | | | dB | extracted |
| Differential-loop phase margin | `pm_diff` | **>= 55** | 79.43 | 81.14 | 79.27 | 79.41 | 77.48 | deg | extracted |
| Differential-loop crossover | | | 8.95 | 9.81 | 7.52 | 11.30 | 8.49 | MHz | extracted |
| CM-loop phase margin | `pm_cm` | **>= 50** | 64.75 | 68.71 | 67.84 | 61.30 | 59.93 | deg | extracted |
| CM-loop crossover | | | 2.86 | 2.19 | 2.04 | 3.83 | 3.09 | MHz | extracted |
| Settling of 0.8 V to 0.05 %, worse polarity | `settle` | **<= 300** | 133.8 | 140.3 | 156.7 | 109.6 | 127.2 | ns | extracted |
| Settling of 0.4 V to 0.4 mV (0.1 %) | | | 106.0 | 108.2 | 125.9 | 84.8 | 103.2 | ns | extracted |
| Held output against 0.8 V | `main`, `main_typical` | **<= 0.5** | 0.054 | 0.051 | 0.057 | 0.055 | 0.063 | % | extracted |
| Half against full-scale gain error | `linearity` | <= 0.05 | 0.0008 | 0.0020 | 0.0043 | 0.0003 | 0.0009 | % | extracted |
| Memory of the previous sample | `memory` | <= 0.05 | 7.8e-5 | 3.7e-6 | 3.4e-6 | 2.2e-5 | 2.4e-5 | % | extracted |
| Lowest top-plate voltage | `top_plate_floor` | >= 50 | 264 | 230 | 230 | 274 | 293 | mV | extracted |
| Output CM 10 us after power-up | `startup` | **<= 10** | 0.48 | 1.34 | 0.70 | 0.66 | 1.68 | mV | extracted |
| Output CM error, open loop | | | 0.52 | 1.11 | 0.61 | 0.70 | 1.71 | mV | extracted |
| Power, bias current included | `power` | **<= 1** (tt) | 0.633 | 0.535 | 0.548 | 0.731 | 0.726 | mW | extracted |
| Input noise at 100 kHz, estimated from .noise | `noise` | **<= 40** (stretch) | 23.6 | 20.5 | 25.3 | 21.3 | 26.0 | nV/rtHz | extracted |
| Offset shift, 0.5 mV/um gradient | `gradient` | **<= 0.25** | 0.018 | 0.022 | 0.015 | 0.023 | 0.015 | mV | extracted |
| vcmi inside the pair's input window | `input_window` | >= 100 | 551 | 182 | 391 | 644 | 486 | mV | schematic |
| S/H switch on-resistance, 0 V to vdd | `switch_ron` | <= 2 | 0.47 | 1.56 | 0.82 | 0.28 | 0.33 | kohm | schematic |
| vbp bias-loop phase margin | `pm_vbp` | >= 45 | 104.14 | 105.77 | 104.16 | 104.30 | 103.50 | deg | extracted |
| Model against transistors on settling, worse polarity | `model` | **<= 15** | 4.45 | 2.31 | 4.10 | 4.76 | 6.92 | % | model against extracted |
| DC gain of the fitted model | `model_gain` | >= 66 | 72.21 | 72.28 | 71.75 | 72.66 | 71.31 | dB | model, fitted on extracted |

The crossovers and the open-loop output CM error are printed by `lb_dm`, `lb_cm` and `ol`
beside their rows. The settling times are read against each hold phase's own final value. The
held output falls short of the sampled value by 0.051 to 0.063 %, a fixed gain error that the
ADC takes up. The power limit applies at typical, and the other corners are given for
information. All four planted faults of the whole run are caught. A Miller capacitor tied
to the other output fails `pm_diff` (-1.4 deg at ff_hot), the pair's fingers grouped apart in
the core's script fail `gradient` (1.80 mV at ff_cold), and the CMFB's sensing resistors typed
100 times short fail `gain` and `model_gain` (62.7 dB at ff_hot in both).

![Differential loop gain](loop_dm.png)

The differential return ratio, broken at the outputs in hold, at tt and at ff_hot, the
corner of the lowest `pm_diff` (datasheet run `signoff sim signoff/ota.toml lb_dm lb_cm
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/datasheet/loops`, extracted).

![Common-mode loop gain](loop_cm.png)

The common-mode return ratio, broken at o1 in common mode, at tt and at ff_hot, the corner of
the lowest `pm_cm` (the same datasheet run, extracted).

![S/H step and settling error](sh_settling.png)

The S/H at tt. The upper plot is the differential output over the whole sequence of steps,
and the lower one the error of each full-scale step against the 0.05 % band (datasheet run
`signoff sim signoff/ota.toml sh --corner tt -j 1 --out build/datasheet/sh`, extracted).

## Mismatch

The offset rows are judged over fixed-seed mismatch samples at ss_cold (1.62 V, ss, -40 C),
where the specification sets them and where the tail has the least headroom.

| Parameter | Row | Limit | Result | Source |
|---|---|---|---|---|
| Input offset sigma, 100 samples | `offset_sigma` | **<= 2 mV** | 1.10 mV | extracted, whole run |
| First 40 samples with 66 dB and 6 mV | `yield_40` | **>= 38 of 40** | 40 | extracted, whole run |
| First 40 samples with the open-loop output CM within 10 mV | `vocm_mismatch` | >= 38 of 40 | 40 | extracted, whole run |
| First 40 samples with the output CM within 10 mV, 10 us after power-up | `startup_mismatch` | >= 39 of 40 | 40 | extracted, whole run |
| Offset over 100 samples | | | -3.19 to 2.07 mV | extracted, whole run |
| Open-loop output CM error over 100 samples | | | 3.40 mV rms, 7.87 mV worst | extracted, whole run |
| Output CM error 10 us after power-up, 40 samples | | | 3.55 mV rms, 7.01 mV worst | extracted, whole run |
| Gain over 100 samples | | | 72.13 to 72.40 dB | extracted, whole run |

The offset is untrimmed. A linear gradient adds little to it, because the common-centroid
rows cancel its first-order term (0.023 mV at worst under 0.5 mV/um, row `gradient` above).

![Offset histogram](offset_ss_cold.png)

The input offset of the 100 samples at ss_cold (datasheet run `signoff sim signoff/ota.toml ol
--corner ss_cold --samples 100 -j 2 --out build/datasheet/offset`, extracted).

## Crossings

The crossings run `ol`, `lb_dm`, `lb_cm`, `sh` and `startup` once at fourteen combinations
of the specification's ranges, outside CI. Their names give process, supply (lv for 1.62 V,
hv for 1.98 V) and temperature, so that fs_lv_hot is fs at 1.62 V and 85 C. They are ff at
1.62 V, ss at 1.98 V, and sf and fs at both supplies, each at both temperatures, with two
more that move the passives against the transistors: ss_rc_low (ss, 1.62 V, -40 C,
resistors and capacitors low) and ff_rc_high (ff, 1.98 V, 85 C, resistors and capacitors
high). Every row that these benches feed is met at every crossing. The table gives the worst
crossing of each figure (crossings run, extracted).

| Parameter | Row | Limit | Worst | At | Range over the fourteen | Unit |
|---|---|---|---|---|---|---|
| Open-loop DC gain | `gain` | **>= 66** | 69.99 | fs_lv_hot | 69.99 to 72.85 | dB |
| Differential-loop phase margin | `pm_diff` | **>= 55** | 76.47 | ss_rc_low | 76.47 to 83.35 | deg |
| CM-loop phase margin | `pm_cm` | **>= 50** | 60.96 | ff_lv_hot | 60.96 to 68.58 | deg |
| Settling of 0.8 V to 0.05 % | `settle` | **<= 300** | 161.6 | ff_rc_high | 105.8 to 161.6 | ns |
| Held output against 0.8 V | `main` | **<= 0.5** | 0.074 | fs_lv_hot | 0.046 to 0.074 | % |
| Half against full-scale gain error | `linearity` | <= 0.05 | 0.0148 | fs_lv_cold | 0.0005 to 0.0148 | % |
| Memory of the previous sample | `memory` | <= 0.05 | 1.6e-04 | ff_lv_cold | 1.0e-06 to 1.6e-04 | % |
| Lowest top-plate voltage | `top_plate_floor` | >= 50 | 240 | ss_hv_hot | 240 to 280 | mV |
| Output CM 10 us after power-up | `startup` | **<= 10** | 3.13 | sf_lv_cold | 0.16 to 3.13 | mV |
| Power | `power` | **<= 1** (tt) | 0.726 | fs_hv_cold | 0.531 to 0.726 | mW |

The stretch gain of 72 dB, which the specification asks at typical alone, is missed at seven
crossings. The power limit, too, applies at typical, and the crossings' figures are given for
information.

## Layout and area

Each block is drawn in Magic by its own script from the kit's device generators, with the
matching that it needs and no router (`layout/BLOCK.tcl`, built by `make layout`). Each
passes the kit's KLayout DRC deck and Magic's full rules with no violation and matches LVS
(block runs). The four blocks are not yet assembled into one drawn top, so the nets between
them carry estimated wire loads.

| Block | Size | Area | Wiring capacitance | LVS | Picture |
|---|---|---|---|---|---|
| `ota_core` | 45.7 x 55.9 um | 2569 um2 | 346 fF | 50 devices, 8 ports | `ota_core_layout.png` |
| `ota_stage2` | 105.4 x 79.8 um | 8405 um2 | 843 fF | 113 devices, 8 ports | `ota_stage2_layout.png` |
| `ota_cmfb` | 83.5 x 144.5 um | 12069 um2 | 431 fF | 90 devices, 8 ports | `ota_cmfb_layout.png` |
| `ota_bias` | 57.4 x 48.0 um | 2753 um2 | 202 fF | 49 devices, 5 ports | `ota_bias_layout.png` |

The four blocks add up to 25,796 um2. The Miller capacitors take most of stage 2, and the
CMFB's sense strings (about 4.3 mm of 0.35 um poly) and its three capacitors take most of the
CMFB. The core has its tail row at the top, the pair in its own n-well and guard ring in the
middle, and the load row at the bottom, all on one vertical axis. Stage 2 is two halves
mirrored about its centre line. The CMFB's sense strings are interleaved in a common-centroid
order, and its error pair and mirror are common-centroid rows with dummies.

![Layout of ota_core](ota_core_layout.png)

![Layout of ota_stage2](ota_stage2_layout.png)

![Layout of ota_cmfb](ota_cmfb_layout.png)

![Layout of ota_bias](ota_bias_layout.png)

The drawn blocks from `make layout`, pictured by `make layout-png` (layers up to metal 3, so the
MIM top plates and their metal-4 straps do not show).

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
resistors 100 times short must fail both `gain` and `model_gain`. Use the model
at the corner it was fitted for, and in the same S/H.

At each corner the `model` bench fits the model, then runs the S/H twice with one
full-scale step of each sign, once on the transistors and once on the model, and compares
the settling times to 0.05 % (whole run, model fitted on the four extracted blocks).

| Corner | Transistors, +0.8 V | Model, +0.8 V | Transistors, -0.8 V | Model, -0.8 V | Worse error |
|---|---|---|---|---|---|
| tt | 130.5 ns | 136.4 ns | 133.8 ns | 136.4 ns | 4.45 % |
| ss_cold | 140.0 ns | 143.2 ns | 140.3 ns | 143.2 ns | 2.31 % |
| ss_hot | 155.5 ns | 161.8 ns | 156.7 ns | 161.8 ns | 4.10 % |
| ff_cold | 105.2 ns | 110.2 ns | 109.6 ns | 110.2 ns | 4.76 % |
| ff_hot | 121.8 ns | 130.2 ns | 127.2 ns | 130.2 ns | 6.92 % |

The fitted elements at tt give an idea of their size: gm1 0.361 mS, i1max 31.4 uA, cc
4.00 pF, rz 824 ohm, gm2 1.80 mS, c1 2.34 pF, cin 0.544 pF a side (so a feedback factor of
about 0.65 in the S/H) and a CM crossover of 2.86 MHz (`model` bench at tt, whole run). The
model's first-stage current is exactly symmetrical, while the transistors settle the two signs
up to 5 ns apart. Its second pole is 1.25 to 1.35 times lower than the transistors', whose
transconductances lag in phase, so the model is 2 to 3 deg more stable in unity feedback. Its
CM loop is first order, while the CMFB's sense network is a lag, so the model's output common
mode recovers from a kick at the crossover's rate, without the transistors' slow tail.

To use it, run `make model` and take the `ota_model.spice` of the wanted corner from the
`model` bench's run folder. The README shows a deck.

## Known limits

- The four blocks are drawn and extracted one by one, with capacitance only and no wire
  resistance. The nets between them carry wire loads estimated at 0.1 fF/um, because the
  blocks are not yet assembled into one drawn top.
- Magic extracts a plate-to-plate capacitance on every MIM cell on top of the device, about
  4.6 % of each Miller capacitor. It looks counted twice (the design notes give the figures)
  and makes the extracted runs settle a few nanoseconds slower than the drawing would.
- The figures hold for the flip-around S/H with 1 pF sampling and 2 pF load capacitors a side,
  `vcmi` at 0.6 V and `vocm` at 0.9 V. Other feedback factors, loads and reference levels are
  not characterised.
- The CM loop has the least margin: `pm_cm` is 59.9 deg at ff_hot against its limit of
  50 deg. Its sense network is a lag, so after a CM kick the output common mode first
  recovers at the 2 to 4 MHz crossover, and its last part settles more slowly, at the
  doublet of the sense network (about 80 and 300 kHz by hand calculation). Output CM
  transients have no row.
- The stretch gain of 72 dB is met at typical by 0.2 dB only. It is not asked at the other
  corners, where the gain falls to 71.3 dB (ff_hot) and at the crossings to 70.0 dB (fs_lv_hot).
- The offset, yield and output CM rows under mismatch are run at ss_cold alone.
- The noise figure is an estimate from .noise of the open-loop amplifier, not of the clocked
  S/H, because ngspice has no periodic noise analysis and its devices are silent in transient.
  A chopped version against flicker noise is later work.
- The Verilog-A model is fitted at the five corners in the S/H's operating point. It has no
  output clipping at the rails, no noise and no mismatch, its CM loop is first order, and it
  holds the output common mode at `vocm` exactly at DC.
