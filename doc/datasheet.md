# abate-skew datasheet

abate-skew is a fully differential two-stage Miller OTA with resistive common-mode feedback,
built from the SKY130 devices of `sky130_fd_pr`. It is the amplifier of the flip-around
sample-and-hold in the 10-bit housekeeping SAR ADC, where it settles a 0.8 V differential
step into 1 pF sampling capacitors and 2 pF of load a side to 0.05 % within 300 ns, from 1.62
to 1.98 V and -40 to 85 C. In the whole run below, with all four blocks extracted from their
layouts, it holds at least 71.8 dB of open-loop gain at every corner and draws 0.63 mW at
typical. Its references and bias may move over the operating ranges below. In the chopped
mode a small controller swaps the first stage's inputs and outputs once per sample, and the
ADC averages pairs of samples, which leaves 8 uV of offset sigma instead of 1.35 mV.

The first stage is a pfet_01v8_lvt pair (four 25/1.5 fingers a side, bodies on vdd) on a
60 uA tail, with
an nfet_01v8 load whose gate line (vcmfb) is driven by the CMFB. The pair and its load are
drawn as abutted D A B B A A B B A D rows with a dummy at each end, inside one guard ring, so
that a linear threshold gradient cancels to first order. Each output is an nfet_01v8_lvt
common-source stage on a 105 uA source load, compensated by 3.75 pF of cap_mim_m3_1 in
series with about 850 ohm of res_high_po. The CMFB senses the output common mode through
2 Mohm resistors bypassed by MIM capacitors and takes its reference current from a replica of
a sixth of the input branch, biased at `vcmi`, so that the load's nominal current follows the
tail's at every corner. A 0.68 pF capacitor on its sense node makes the sense network a lag,
so the CM loop has more gain at DC than at its crossover.

| Block | Contents | View in the results |
|---|---|---|
| `ota_bias` | cascoded NMOS mirror fed by ibias, making vbp | extracted from its layout |
| `ota_core` | tail, input pair and first-stage load | extracted from its layout |
| `ota_stage2` | output stages, Miller compensation, o1 equaliser | extracted from its layout |
| `ota_cmfb` | output CM sense, error pair, replica reference, vcmfb diode | extracted from its layout |
| `ota_chop` | input and o1 choppers, with the inverters for their gates | schematic, with estimated wire loads |
| `ota` | the top level, with estimated wire loads between the blocks | |
| `chop_control` | chop controller, `logic/chop_control.sv` | kit standard cells on transistors in `sh_chop`, routed by the stock flow |

## Pins

| Pin | Type | Description |
|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V |
| `vss` | ground | also the substrate |
| `ibias` | current input | 10 uA +- 20 % into the pin, from a source referred to vdd |
| `vocm` | analog input | output common-mode reference, 0.9 V +- 50 mV, gates only |
| `vcmi` | analog input | input common-mode reference, 0.52 V +- 50 mV, the level of the S/H's top-plate switches, gates only |
| `inp`, `inn` | analog inputs | common mode at `vcmi` in reset, set by the S/H's top-plate switches, and vcmi + khold (vocm - input CM) in hold |
| `outp`, `outn` | analog outputs | common mode at `vocm`, 0.8 V differential full scale |
| `rst` | logic input | o1 equaliser, high in phi1 (vdd level), low elsewhere |
| `chop` | logic input | chopper state (vdd level): low passes the inputs and o1 straight, high crosses both. It may change only in phi1 |

`outp` rises with `inp`. In the S/H each sampling capacitor feeds back from one output to the
opposite input (outp to inn, outn to inp).

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Rows that hold it |
|---|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V | every row, at the five corners |
| Temperature | -40 | 27 | 85 | C | every row, at the five corners |
| Bias current into ibias | 8 | 10 | 12 | uA | the range rows; benches drive it through 10 Mohm and 0.1 pF, as a current DAC output |
| vocm | 0.85 | 0.9 | 0.95 | V | the range rows; benches drive it through 1 kohm |
| vcmi | 0.47 | 0.52 | 0.57 | V | the range rows; benches drive it through 100 ohm |
| Input signal's common mode | vocm - 0.05 | vocm | vocm + 0.05 | V | the range rows |
| Output common mode | | vocm | | V | `startup`, `vocm_range`, `vocm_range_startup` |
| Output swing a side | vocm - 0.4 | | vocm + 0.4 | V | 0.8 V differential, as characterised |
| Sampling capacitor a side | | 1 | | pF | cap_mim_m3_1, flip-around feedback |
| Load a side | | 2 | | pF | cap_mim_m3_1 to vss |

The process corners are tt, ss at 1.62 V and ff at 1.98 V, with the kit's resistors and
capacitors moved along with the transistors (high with ss, low with ff). The skewed processes
sf and fs and the other supply and passive combinations are covered by the crossings below,
and two of them, sf at 1.62 V and -40 C (sf_cold) and fs at 1.62 V and 85 C (fs_hot_lowv),
carry the range rows as well.

The range rows are judged at the ends of the four ranges, in every combination that can be
worst. In hold the pair's common mode is not `vcmi`: the flip-around moves the bottom plates
from the input signal's CM to the output CM, and the top plates follow by khold. The `sh`
bench measures khold inside the holds, 0.92 to 1.02 where the input CM is below `vocm` and
1.17 to 1.29 where it is above, because a full-scale step pulls the common mode down while
the output slews. The open-loop and CM-loop benches therefore hold the pair at
vcmi - khold (input CM - vocm), with khold 1.05 and 1.35, so the pair's common mode spans
0.4025 to 0.6225 V over the ranges. For example, with `vcmi` at 0.57 V and the input CM
50 mV below `vocm`, the pair sits at 0.6225 V in hold.

The input common mode sits inside the lvt pair's input window at every corner. The nearest
edge is the top one at ss_cold, 187 mV above the typical `vcmi` (row `input_window`, whole
run). The window is where the pair's differential transconductance stays within 3 dB of its
peak, and at ss_cold it runs from -0.36 to 0.71 V (`icmr`, schematic). A `vcmi` below the
range pulls the top plates towards ground in hold, and one above it starves the tail, which
has 183 mV of Vsd at ss_cold and 144 mV at sf_cold at the highest pair CM (row
`tail_headroom_range`).

## Biasing

The block needs one 10 uA current into `ibias`, from which the bias block makes every other
bias. The design currents at typical are 60 uA in the tail, 105 uA in each output stage and
60 uA in the CMFB, of which 10 uA go to each side of its error pair (the operating point in the
design notes, schematic). The tail current moves with its Vsd, from 53.9 uA at ss_cold to
63.5 uA at ff_hot (`ol`, whole run), and the replica in the CMFB follows it.

`vocm` sets the output common mode and `vcmi` is the input common mode. Both drive gates only.
The CMFB's replica of the input branch has its pair fingers on `vcmi`, so that its tail units
see the core tail's Vsd. Give `vcmi` the level that the S/H's top-plate switches give the
inputs. The two references are independent of each other, and each may sit anywhere in its
range.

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
in 1 us, the clocks running from phi2, discharged capacitors and zero input held, the output
common mode is within 1.9 mV of `vocm` 10 us later at every corner, and within 3.52 mV at
every end of the operating ranges (`startup`, whole run). At sf_cold it is 5.4 mV off at the
worst range end (known limits).

## Chopped mode

In the chopped mode the first stage's offset and flicker noise leave the ADC's low band.
`ota_chop` swaps the pair's inputs and the first stage's outputs together while `chop` is
high, so the signal passes with its sign and the first stage's own offset and noise change
sign. The chop controller changes `chop` once per sample, in phi1, while the top plates are
tied to `vcmi` and o1 is equalised, so the switches' charge goes into the reset and no
chopper moves in hold. The ADC converts one sample in each state and averages each pair. The
offset cancels in the average, and the flicker noise moves to half the sample rate, where the
pair average has its zero. For example, with an offset of +1.2 mV the held samples in mode 01
read 1.2 mV high with `chop_state` low and 1.2 mV low with it high, and the pair's mean has
none. In mode 10 the ADC averages the second sample of one pair of equal states with the
first of the next, and in mode 11 it must pair each sample with the next one of opposite
`chop_state`.

### Chopper

| Part | Devices | Reason | Row | Worst | Corner |
|---|---|---|---|---|---|
| Input switches, four | transmission gates of nfet_01v8_lvt 12/0.15 and pfet_01v8_lvt 32/0.35 | the top plates swing from 136 to 983 mV in hold | `chop_ron_in`, at most 1 kohm from 0 to 1.2 V | 0.90 kohm | ss_cold |
| o1 switches, four | nfet_01v8_lvt 28/0.15 | o1 stays between 0.40 and 0.66 V | `chop_ron_o1`, at most 200 ohm from 0.3 to 0.75 V | 184 ohm | ss_hot |
| Gate drive | two inverters of nfet_01v8 1/0.15 and pfet_01v8 2/0.15 | both phases from `chop` | | | |

The figures are from `ron_chop` in the whole run, on the chopper's schematic. The switches'
capacitance lowers the S/H's feedback factor, so settling at ss_hot is 154.2 ns against
146.0 ns without the chopper, and they add about 2 nV/rtHz of input noise. With `chop` high
every loop reads as with it low (78.53 deg and 61.33 deg at tt, `signoff sim`, extracted).

### Controller

`logic/chop_control.sv` is synthesisable SystemVerilog with 22 flops. It runs on the ADC's
clock, to which `sample` must be synchronous.

| Port | Direction | Function |
|---|---|---|
| `clk` | input | controller clock, 50 MHz in `sh_chop`, timed at 100 MHz |
| `rst_n` | input | asynchronous reset, active low |
| `sample` | input | the ADC's phi1, high while sampling |
| `mode[1:0]` | input | 00 off (`chop` low), 01 alternate each sample (0, 1, 0, 1), 10 alternate every second sample (0, 0, 1, 1), 11 pseudo-random (15-bit maximal-length LFSR, XNOR feedback on taps 15 and 14, cleared state as seed) |
| `chop` | output | to the OTA's `chop` pin, straight from a flop |
| `chop_state` | output | chop state of the held sample, for the de-chopper, straight from a flop |

| Timing | Value |
|---|---|
| `chop` changes | at the first `clk` rising edge that sees `sample` high after it was low, one clk after phi1 begins, never while `sample` is low |
| `mode` is taken | at that same edge, so a change waits for the next phi1 |
| `chop_state` changes | at the first `clk` edge of each hold, at most one clk after `sample` falls, and holds until the next hold; read it at the end of the conversion, never in the hold's first clk slot |
| `sample`, `mode`, `rst_n` | launched from `clk`'s falling edge, at most 2 ns late, as the flow's SDC times them |
| Reset | `rst_n` low clears every register at once, so `chop` and `chop_state` go low; its release passes a two-flop synchroniser, and `chop` then waits for a whole phi1 |

A reset is a power-up reset or an abort. Asserted in hold with `chop` high it moves both
choppers with the loop closed, so the ADC must discard the sample held across a reset.

| Check | Row | Limit | Result |
|---|---|---|---|
| Self-checking testbench in Icarus, failed checks | `logic_failures` | **0** | 0 |
| Checks made | `logic_checks` | **>= 1000** | 77319 |
| X or Z on an output from reset on | `logic_unknowns` | **0** | 0 |
| Violations after detailed routing (stock flow, sky130hd) | `routed` | **0** | 0 |
| Setup slack, ss 100 C 1.60 V, 5 % derate | `setup_slow` | **>= 0 ns** | 0.88 ns |
| Hold slack, ss 100 C 1.60 V | `hold_slow` | **>= 0 ns** | 0.26 ns |
| Setup slack, ff -40 C 1.95 V | `setup_fast` | **>= 0 ns** | 2.19 ns |
| Hold slack, ff -40 C 1.95 V | `hold_fast` | **>= 0 ns** | 0.11 ns |

These are the `logic` and `flow` benches of the whole run. The flow runs on a 100 x 100 um die
with 52 cells after synthesis. Its slacks are taken by OpenROAD on the routed design, one
Liberty corner at a time, with the flow's own parasitics. No DRC or LVS of the routed GDS
beyond the router's own check was run. The planted fault that lets `chop` change when
`sample` falls fails `logic_failures` (8040 failures).

### Results

| Parameter | Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|---|---|
| Held output against 0.8 V, worse sign and state | `main_chopped` | **<= 0.5** | 0.054 | 0.052 | 0.059 | 0.053 | 0.061 | % |
| Settling to 0.05 %, worse sign and state | `settle_chopped` | <= 300 | 125.4 | 138.4 | 154.2 | 95.6 | 114.8 | ns |
| Low-band noise unchopped, estimated | | | 11.98 | 11.33 | 12.54 | 11.03 | 12.34 | uV rms |
| Low-band noise chopped, estimated | `noise_chopped` | <= 11.5 (stretch) | 4.72 | 3.98 | 5.54 | 3.74 | 5.31 | uV rms |

`sh_chop` runs the S/H with every block as transistors and the controller as its netlist of
kit standard cells in mode 01, at a 600 ns sample period and a 20 ns clk, with +0.8 V and
-0.8 V held in both chop states. The two states hold the same output within 0.01 mV on
nominal devices. The noise is an estimate from `.noise` of the input noise from 1 Hz to fs/20
(82.8 kHz) with the chopper's square-wave modulation and the pair average, since ngspice has
no periodic noise analysis. It counts the whole input noise as the first stage's, which errs
high. The residual offset after de-chopping is 8.2 uV of sigma over 40 samples at ss_cold
(`residual_offset`, at most 0.1 mV), against 1.35 mV in each state. It is a DC figure from
`ol_chop`, so the switches' charge injection is not in it.

![Chopped S/H record](chop_record.png)

The model in the chopped S/H at tt, 400 samples a mode, with the controller in Icarus through
d_cosim and a seeded flicker source multiplied by the chop sign (record run, model). The
unchopped record reads 5.38 uV rms over 4.17 to 83.3 kHz and the chopped one 0.63 uV after
pair averaging, against the estimate's 4.15 and 0.68 uV for the same source, and the
1.21 mV offset falls to 0.05 uV.

## Runs

Every result below names one of these runs or a run recorded in the design notes. In all of
them the four blocks are simulated from their drawn layouts, extracted by Magic with
capacitance only, with estimated wire loads on the nets between the blocks, in the S/H of kit
switches and capacitors. The chopper `ota_chop` is not drawn yet and is simulated as its
schematic with estimated wire loads, held low except in the chopped benches. "Extracted" in
the tables means this netlist, although signoff labels its figures "schematic" because of the
chopper. The benches `icmr`, `ron` and `ron_chop` hold kit devices alone, so their figures are
schematic.

| Run | Command | What it holds | Time |
|---|---|---|---|
| whole run | `signoff run signoff/ota.toml` | every bench at the five corners, the range rows at the ends of the operating ranges, 100 mismatch samples of `ol` and 40 of `startup` and `ol_chop` at ss_cold, the controller's bench and flow, the planted faults | about 18 min on eight cores (924 s of rows, 150 s of faults) |
| skew run | `signoff run signoff/ota_skew.toml` | the range rows at sf_cold and fs_hot_lowv | about 3 min on eight cores |
| block runs | `signoff run signoff/BLOCK.toml` for `ota_core`, `ota_stage2`, `ota_cmfb`, `ota_bias` | DRC, LVS and extraction of the block, its one row at the five corners | about 10 s each |
| crossings run | `make crossings` | `ol`, `lb_dm`, `lb_cm`, `sh` and `startup` at fourteen crossings, with the range rows' combinations, in `build/crossings`, and `ron_chop`, `ol_chop` and `sh_chop` there | 22 min on eight cores before the chopper |
| chopped crossings | `signoff sim crossings/ota.toml ron_chop ol_chop sh_chop --samples 0 -j 8` at the fourteen crossings | the chopper's benches alone at the fourteen crossings | about 17 min on eight cores |
| record | `make chop-record` | the model in the chopped S/H with the controller in Icarus, 400 samples a mode | about 8 min on two cores |
| datasheet runs | `make datasheet` | the runs behind the plots, in `build/datasheet`, with the range rows' combinations of the same benches | 11.5 min |

## Results

These are the figures of the whole run at the five corners. Limits in bold are the
specification's, and those marked (stretch) gate nothing. The other limits are rows that the
project added.

| Parameter | Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit | Source |
|---|---|---|---|---|---|---|---|---|---|
| Open-loop DC gain | `gain` | **>= 66** | 72.34 | 72.28 | 71.77 | 72.92 | 71.93 | dB | extracted |
| Gain at typical | `gain_typical` | **>= 72** (stretch) | 72.34 | | | | | dB | extracted |
| Differential-loop phase margin | `pm_diff` | **>= 55** | 78.53 | 80.35 | 78.64 | 77.90 | 76.41 | deg | extracted |
| Differential-loop crossover | | | 9.53 | 10.01 | 7.61 | 13.00 | 9.19 | MHz | extracted |
| CM-loop phase margin | `pm_cm` | **>= 50** | 61.33 | 67.00 | 64.92 | 58.01 | 56.34 | deg | extracted |
| CM-loop crossover | | | 4.27 | 3.84 | 3.28 | 5.59 | 4.48 | MHz | extracted |
| Settling of 0.8 V to 0.05 %, worse polarity | `settle` | **<= 300** | 125.2 | 138.3 | 154.2 | 95.5 | 114.8 | ns | extracted |
| Settling of 0.4 V to 0.4 mV (0.1 %) | | | 98.0 | 105.4 | 122.8 | 72.4 | 92.2 | ns | extracted |
| Held output against 0.8 V | `main`, `main_typical` | **<= 0.5** | 0.055 | 0.053 | 0.059 | 0.054 | 0.061 | % | extracted |
| Half against full-scale gain error | `linearity` | <= 0.05 | 0.0017 | 0.0024 | 0.0048 | 0.0006 | 0.0009 | % | extracted |
| Memory of the previous sample | `memory` | <= 0.05 | 1.8e-4 | 5.6e-5 | 5.1e-6 | 1.6e-4 | 4.0e-6 | % | extracted |
| Lowest top-plate voltage | `top_plate_floor` | >= 50 | 193 | 200 | 177 | 219 | 208 | mV | extracted |
| Output CM 10 us after power-up, with zero input held | `startup` | **<= 10** | 0.80 | 0.36 | 0.29 | 0.98 | 1.92 | mV | extracted |
| Output CM error, open loop | | | 0.81 | 0.30 | 0.32 | 1.00 | 1.93 | mV | extracted |
| Power, bias current included | `power` | **<= 1** (tt) | 0.632 | 0.537 | 0.547 | 0.728 | 0.723 | mW | extracted |
| Input noise at 100 kHz, estimated from .noise | `noise` | **<= 40** (stretch) | 21.8 | 19.6 | 24.2 | 18.8 | 23.5 | nV/rtHz | extracted |
| Offset shift, 0.5 mV/um gradient on the core's pair and load fingers | `gradient` | **<= 0.25** | 0.015 | 0.020 | 0.013 | 0.017 | 0.012 | mV | extracted |
| vcmi inside the pair's input window | `input_window` | >= 100 | 538 | 187 | 408 | 594 | 688 | mV | schematic |
| S/H switch on-resistance, 0 V to vdd | `switch_ron` | <= 2 | 0.47 | 1.56 | 0.82 | 0.28 | 0.33 | kohm | schematic |
| vbp bias-loop phase margin | `pm_vbp` | >= 45 | 104.14 | 105.77 | 104.16 | 104.30 | 103.50 | deg | extracted |
| Model against transistors on settling, worse polarity | `model` | **<= 15** | 2.73 | 1.56 | 3.22 | 2.96 | 4.66 | % | model against extracted |
| DC gain of the fitted model | `model_gain` | >= 66 | 72.34 | 72.28 | 71.77 | 72.92 | 71.93 | dB | model, fitted on extracted |

The crossovers and the open-loop output CM error are printed by `lb_dm`, `lb_cm` and `ol`
beside their rows. The settling times are read against each hold phase's own final value. The
held output falls short of the sampled value by 0.053 to 0.061 %, a fixed gain error that the
ADC takes up. The power limit applies at typical, and the other corners are given for
information. All five planted faults of the whole run are caught, the controller's among them
(chopped mode, below). A Miller capacitor tied
to the other output fails `pm_diff` (-0.8 deg at ff_hot), the pair's fingers grouped apart in
the core's script fail `gradient` (1.79 mV at ff_hot), and the CMFB's sensing resistors typed
100 times short fail `gain` and `model_gain` (63.4 dB at ff_hot in both).

### Over the operating ranges

Each range row is the worst over the combinations of the range ends at one corner (whole runs
of `signoff/ota.toml` and `signoff/ota_skew.toml`, extracted). The output CM rows are missed at
sf_cold and stand on `signoff/pending` (known limits).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | fs_hot_lowv |
|---|---|---|---|---|---|---|---|---|
| `pm_cm_range` | >= 50 deg | 60.8 | 66.1 | 64.5 | 57.5 | 55.7 | 63.1 | 59.9 |
| `gain_range` | >= 66 dB | 71.83 | 71.73 | 71.19 | 72.43 | 71.38 | 71.33 | 68.89 |
| `vocm_range` | <= 4 mV | 2.00 | 3.84 | 2.05 | 2.05 | 3.02 | 6.28 | 2.44 |
| `vocm_range_startup` | <= 4 mV | 2.03 | 3.52 | 2.16 | 2.04 | 3.00 | 5.35 | 2.45 |
| `tail_headroom_range` | >= 100 mV | 482.4 | 182.9 | 344.9 | 611.6 | 775.8 | 143.5 | 520.8 |
| `settle_range` | <= 300 ns | 148.4 | 166.2 | 182.1 | 112.1 | 135.0 | 150.6 | 168.3 |
| `main_range` | <= 0.5 % | 0.062 | 0.071 | 0.068 | 0.059 | 0.066 | 0.064 | 0.092 |
| `linearity_range` | <= 0.05 % | 0.0066 | 0.019 | 0.011 | 0.0054 | 0.0070 | 0.0072 | 0.040 |
| `memory_range` | <= 0.05 % | 1.0e-04 | 1.4e-03 | 6.9e-05 | 9.5e-04 | 3.7e-04 | 3.4e-04 | 1.4e-04 |
| `top_plate_floor_range` | >= 50 mV | 150.3 | 145.5 | 136.1 | 156.4 | 162.3 | 153.7 | 146.6 |

The output CM rows take `ol` at the operating point and `startup` 10 us after power-up with
zero input held, on nominal devices. Their 4 mV leaves room for 3.5 mV rms of mismatch within
the 10 mV of the specification's start-up row.

![Differential loop gain](loop_dm.png)

The differential return ratio, broken at the outputs in hold, at tt and at ff_hot, the
corner of the lowest `pm_diff` (datasheet run `signoff sim signoff/ota.toml lb_dm lb_cm
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/datasheet/loops`, extracted, before
the chopper was added, which moved the margins by under 0.7 deg).

![Common-mode loop gain](loop_cm.png)

The common-mode return ratio, broken at o1 in common mode, at tt and at ff_hot, the corner of
the lowest `pm_cm` (the same datasheet run, extracted).

![S/H step and settling error](sh_settling.png)

The S/H at tt. The upper plot is the differential output over the whole sequence of steps,
and the lower one the error of each full-scale step against the 0.05 % band (datasheet run
`signoff sim signoff/ota.toml sh --corner tt -j 1 --out build/datasheet/sh`, extracted, before
the chopper was added, which slows settling at tt from 118.9 to 125.2 ns).

## Mismatch

The offset rows are judged over fixed-seed mismatch samples at ss_cold (1.62 V, ss, -40 C),
where the specification sets them and where the tail has the least headroom.

| Parameter | Row | Limit | Result | Source |
|---|---|---|---|---|
| Input offset sigma, 100 samples | `offset_sigma` | **<= 2 mV** | 1.26 mV | extracted, whole run |
| First 40 samples with 66 dB and 6 mV | `yield_40` | **>= 38 of 40** | 40 | extracted, whole run |
| First 40 samples with the open-loop output CM within 10 mV | `vocm_mismatch` | >= 38 of 40 | 39 | extracted, whole run |
| First 40 samples with the output CM within 10 mV, 10 us after power-up with zero input held | `startup_mismatch` | >= 39 of 40 | 39 | extracted, whole run |
| Offset left after de-chopping, sigma of 40 samples | `residual_offset` | <= 0.1 mV | 0.0082 mV | extracted, whole run |
| Offset over 100 samples | | | -2.70 to 3.49 mV | extracted, whole run |
| Open-loop output CM error over 100 samples | | | 3.49 mV rms, 10.07 mV worst | extracted, whole run |
| Output CM error 10 us after power-up, 40 samples | | | 4.03 mV rms, 10.59 mV worst | extracted, whole run |
| Gain over 100 samples | | | 72.13 to 72.43 dB | extracted, whole run |

The offset is untrimmed. The chopper's devices change the order of the kit's mismatch draws,
so these samples are other parts than those of the unchopped design, which read 1.11 mV of
sigma and 40 of 40 in both output CM rows. The chopped mode removes the offset (chopped
mode, below). A linear gradient over the core's pair and load rows adds little to it,
because the common-centroid rows cancel its first-order term (0.020 mV at worst under
0.5 mV/um, row `gradient` above). Stage 2's two halves are mirrored 52 um apart and do not
cancel a gradient, so across the whole amplifier a gradient moves the offset further than
that row shows.

![Offset histogram](offset_ss_cold.png)

The input offset of the 100 samples at ss_cold (datasheet run `signoff sim signoff/ota.toml ol
--corner ss_cold --samples 100 -j 2 --out build/datasheet/offset`, extracted, before the
chopper was added).

## Crossings

The crossings run `ol`, `lb_dm`, `lb_cm`, `sh` and `startup` at fourteen combinations of the
specification's ranges, outside CI, at the nominal levels and at the operating ranges' ends
that the range rows take. Their names give process, supply (lv for 1.62 V, hv for 1.98 V) and
temperature, so that fs_lv_hot is fs at 1.62 V and 85 C. They are ff at 1.62 V, ss at 1.98 V,
and sf and fs at both supplies, each at both temperatures, with two more that move the
passives against the transistors: ss_rc_low (ss, 1.62 V, -40 C, resistors and capacitors low)
and ff_rc_high (ff, 1.98 V, 85 C, resistors and capacitors high). Every row that these
benches feed is met at every crossing but the two output CM range rows at sf_lv_cold, the
corner that `signoff/ota_skew.toml` calls sf_cold. The table gives the worst crossing of each
figure (crossings run, extracted).

| Parameter | Row | Limit | Worst | At | Range over the fourteen | Unit |
|---|---|---|---|---|---|---|
| Open-loop DC gain, range ends included | `gain`, `gain_range` | **>= 66** | 68.89 | fs_lv_hot | 68.89 to 73.58 | dB |
| Differential-loop phase margin | `pm_diff` | **>= 55** | 75.56 | ss_rc_low | 75.56 to 82.73 | deg |
| CM-loop phase margin, range ends included | `pm_cm`, `pm_cm_range` | **>= 50** | 56.40 | ff_lv_hot | 56.40 to 67.05 | deg |
| Settling of 0.8 V to 0.05 % | `settle`, `settle_range` | **<= 300** | 161.9 | ff_rc_high | 84.5 to 161.9 | ns |
| Held output against 0.8 V | `main`, `main_range` | **<= 0.5** | 0.087 | fs_lv_hot | 0.044 to 0.087 | % |
| Half against full-scale gain error | `linearity`, `linearity_range` | <= 0.05 | 0.0386 | fs_lv_cold | 0.0003 to 0.0386 | % |
| Memory of the previous sample | `memory`, `memory_range` | <= 0.05 | 9.2e-04 | ss_rc_low | 3.8e-08 to 9.2e-04 | % |
| Lowest top-plate voltage | `top_plate_floor`, `top_plate_floor_range` | >= 50 | 85 | ss_hv_hot | 85 to 241 | mV |
| Output CM 10 us after power-up | `startup` | **<= 10** | 2.20 | fs_hv_hot | 0.00 to 2.20 | mV |
| Output CM at the range ends, open loop | `vocm_range` | <= 4 | 6.28 | sf_lv_cold | 0.00 to 6.28 | mV |
| Output CM at the range ends, after power-up | `vocm_range_startup` | <= 4 | 6.01 | sf_lv_cold | 0.02 to 6.01 | mV |
| Tail Vsd at the range ends | `tail_headroom_range` | >= 100 | 144 | sf_lv_cold | 144 to 1035 | mV |
| Power | `power` | **<= 1** (tt) | 0.723 | fs_hv_cold | 0.535 to 0.723 | mW |

The chopper's benches at the same crossings meet every row that they feed: the chopped S/H
holds within 0.075 % (ff_lv_hot) and settles in 150.0 ns at worst (ff_rc_high), the input
switch reads 0.90 kohm at worst (ss_rc_low) and the o1 switch 187 ohm (fs_lv_hot), against
200 ohm (chopped crossings run, extracted blocks with the chopper's schematic). The table
above was made before the chopper was added.

The stretch gain of 72 dB, which the specification asks at typical alone, is missed at most
crossings. The power limit, too, applies at typical, and the crossings' figures are given for
information. The design notes give every crossing's figures.

## Layout and area

Each block is drawn in Magic by its own script from the kit's device generators, with the
matching that it needs and no router (`layout/BLOCK.tcl`, built by `make layout`). Each
passes the kit's KLayout DRC deck and Magic's full rules with no violation and matches LVS
(block runs). The four blocks are not yet assembled into one drawn top, so the nets between
them carry estimated wire loads. The chopper is not drawn yet.

| Block | Size | Area | Wiring capacitance | LVS | Picture |
|---|---|---|---|---|---|
| `ota_core` | 45.7 x 55.9 um | 2569 um2 | 356 fF | 50 devices, 8 ports | `ota_core_layout.png` |
| `ota_stage2` | 105.4 x 79.8 um | 8405 um2 | 843 fF | 113 devices, 8 ports | `ota_stage2_layout.png` |
| `ota_cmfb` | 75.5 x 139.8 um | 10649 um2 | 410 fF | 90 devices, 8 ports | `ota_cmfb_layout.png` |
| `ota_bias` | 57.4 x 48.0 um | 2753 um2 | 202 fF | 49 devices, 5 ports | `ota_bias_layout.png` |

The four blocks add up to 24,376 um2. The Miller capacitors take most of stage 2, and the
CMFB's sense strings (about 4.3 mm of 0.35 um poly) and its three capacitors take most of the
CMFB. The core has its tail row at the top, the pair in its own n-well and guard ring in the
middle, its well on vdd, and the load row at the bottom, all on one vertical axis. Stage 2 is two halves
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
| tt | 124.9 ns | 128.3 ns | 125.3 ns | 128.3 ns | 2.73 % |
| ss_cold | 138.2 ns | 140.4 ns | 138.4 ns | 140.4 ns | 1.56 % |
| ss_hot | 154.1 ns | 159.1 ns | 154.2 ns | 159.1 ns | 3.22 % |
| ff_cold | 94.7 ns | 97.5 ns | 95.3 ns | 97.5 ns | 2.96 % |
| ff_hot | 113.7 ns | 119.0 ns | 114.8 ns | 119.0 ns | 4.66 % |

The fitted input capacitance at tt is 0.577 pF a side with the chopper, so the feedback
factor in the S/H is about 0.63 (`model` bench at tt, whole run). Before the chopper the
elements at tt were gm1 0.394 mS, i1max 31.0 uA, cc 4.00 pF, rz 824 ohm, gm2 1.80 mS, c1
2.33 pF and cin 0.467 pF a side, with a CM crossover of 4.26 MHz. The model's first-stage
current is exactly symmetrical, while the transistors settle the two signs up to 1.1 ns
apart. The model's `chop` pin, after `rst`, sets the sign of its offset through a tanh 50 mV
wide about vdd/2, with no event. Its second pole is 1.25 to 1.35 times lower than the transistors', whose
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
  with `vcmi`, `vocm`, the input signal's CM and ibias in their operating ranges. Other
  feedback factors, loads and reference levels are not characterised.
- At sf_cold (sf, 1.62 V, -40 C) the output CM misses its 4 mV range rows: 6.3 mV in the open
  loop and 5.4 mV after power-up at the worst range ends, where the pair's hold-phase CM and
  the CMFB's replica at `vcmi` are furthest apart. It stays inside the specification's 10 mV
  on nominal devices, with less room for mismatch. Both rows are on `signoff/pending`. With a
  full-scale sample held, `vocm_range_startup` also fails at ss_cold's range ends, because
  the output CM in hold moves with the held sample's sign.
- The CM loop has the least margin: `pm_cm` is 56.3 deg at ff_hot against its limit of
  50 deg, and 55.7 deg at the worst range end there. Its sense network is a lag, so after a
  CM kick the output common mode first recovers at the 3 to 6 MHz crossover, and its last
  part settles more slowly, at the doublet of the sense network. Output CM transients have
  no row, but they move the pair's CM in hold by up to 1.29 times the input CM's offset from
  `vocm` (khold, above).
- The stretch gain of 72 dB is met at typical by 0.3 dB only. It is not asked at the other
  corners, where the gain falls to 71.8 dB (ss_hot), at the range ends to 68.9 dB
  (fs_hot_lowv) and at the crossings to 68.9 dB (fs_lv_hot).
- The offset, yield and output CM rows under mismatch are run at ss_cold alone.
- The noise figures are estimates from .noise of the open-loop amplifier, not of the clocked
  S/H, because ngspice has no periodic noise analysis and its devices are silent in transient.
- The chopper is simulated as its schematic, with 5 fF of estimated wire load on each of the
  pair's gates and the core's o1 nodes. The controller's cells in `sh_chop` come from a
  synthesis of their own at the tt Liberty (51 cells), not from the routed netlist.
- With the chopper the linearity over the range ends at fs_hot_lowv reads 0.040 % against
  0.05 % (0.018 % before), at ibias 8 uA, `vcmi` 0.57 V and `vocm` 0.85 V, where the half-scale
  steps err more than the full-scale ones. The cause is not traced yet.
- The residual offset is a DC figure. The choppers' charge injection in phi1 and the
  controller's own power are not characterised.
- The Verilog-A model is fitted at the five corners in the S/H's operating point. It has no
  output clipping at the rails, no noise and no mismatch, its CM loop is first order, and it
  holds the output common mode at `vocm` exactly at DC.
