# abate-skew

abate-skew is a fully differential two-stage Miller OTA with resistive common-mode feedback on
SKY130. It drives the flip-around sample-and-hold of the 10-bit housekeeping SAR ADC: 1 pF
sampling capacitors and 2 pF of load a side, a 0.8 V differential step settled to 0.05 % within
300 ns, from 1.62 to 1.98 V and -40 to 85 C.

The datasheet for the ADC designer is [doc/datasheet.md](doc/datasheet.md).

```
   ibias 10 uA                            vocm, vcmi
        |                                      |
   +----------+   vbp                   +-------------+
   | ota_bias |------------------------>|  ota_cmfb   |  Rcm || Ccm sense,
   +----------+                         |             |  replica reference
        | vbp                           +-------------+
        |                                 ^    ^    | vcmfb (the whole NMOS load)
        v                                 |    |    v
  inp ---+-------------+  o1p  +------------+  outp ----+---> outp
         |  ota_core   |------>| ota_stage2 |           |
  inn ---+ lvt pfet    |  o1n  | CS, Cc, Rz |  outn ----+---> outn
         | pair, loads |------>|            |
         +-------------+       +------------+
```

The input pair is a pfet_01v8_lvt pair whose fingers and load fingers are written in an ABBA
row with a dummy at each end (`cells/ota_core.spice`), with their bodies on vdd. Its input
common mode is the top-plate reset level of the S/H, `vcmi` = 0.52 V. The second stage is an nfet_01v8_lvt common-source
stage a side with a pfet_01v8_lvt source load, compensated by cap_mim_m3_1 Miller capacitors in
series with res_high_po nulling resistors. The CMFB senses the output common mode through
2 Mohm res_high_po resistors bypassed by MIM capacitors and drives the gate line of the whole
first-stage NMOS load. Its reference current comes from a replica of a sixth of the input
branch (vbp units into pair fingers whose gates are on the `vcmi` pin), so that the loads'
nominal current follows the tail's at every corner. A capacitor on the sense node makes the
sense network a lag, so the CM loop has twice the gain at DC that it has at its crossover.
`vocm` and `vcmi` only drive gates. A chopper block between the inputs and the core and
between the core and stage 2 (`ota_chop`) serves the chopped mode below, and passes straight
while `chop` is low.

| Block | File | Layout script | Ports |
|---|---|---|---|
| `ota_bias` | `cells/ota_bias.spice` | `layout/ota_bias.tcl` | vdd vss ibias vbp vbp_units |
| `ota_core` | `cells/ota_core.spice` | `layout/ota_core.tcl` | vdd vss inp inn o1p o1n vbp vcmfb |
| `ota_stage2` | `cells/ota_stage2.spice` | `layout/ota_stage2.tcl` | vdd vss o1p o1n outp outn vbp rst |
| `ota_cmfb` | `cells/ota_cmfb.spice` | `layout/ota_cmfb.tcl` | vdd vss outp outn vocm vcmi vcmfb vbp |
| `ota_chop` | `cells/ota_chop.spice` | not drawn yet | vdd vss chop inp inn gp gn o1p_core o1n_core o1p o1n |
| `ota` (top) | `cells/ota.spice` | | vdd vss ibias vocm vcmi inp inn outp outn rst chop |
| `chop_control` | `logic/chop_control.sv` | stock OpenROAD flow, `tools/flow.py` | clk rst_n sample mode[1:0] chop chop_state |

The `rst` input closes an nfet_01v8_lvt switch between o1p and o1n. It is asserted in the
reset phase (phi1) and must be released with phi1, after the top-plate switches (phi1e) have
opened. Outside the S/H it is held low. `vcmi` is the input common mode that the S/H's
top-plate switches set (0.52 V), and the CMFB's replica sits at it. The bias block brings the
gates of its vbp units out on `vbp_units`, so that a bench can break the vbp loop there. The
top joins it to `vbp`.

## Operating ranges

The datasheet gives each reference, the input signal's common mode and the bias a range, and
every row holds over it. In hold the pair does not sit at `vcmi`: the top plates move by
khold times the input signal's CM less `vocm`, which `sh` measures (0.92 to 1.29). The range
rows (`signoff/ranges.limits.toml`) run at the ends of the ranges with `at`, in
`signoff/ota.toml` at the five locked corners and in `signoff/ota_skew.toml` at sf_cold
(sf, 1.62 V, -40 C) and fs_hot_lowv (fs, 1.62 V, 85 C), where the kit's skewed corners put the
edges. The benches take the ranges as parameters in `benches/lib/supplies.spice`.

| Quantity | Min | Typ | Max |
|---|---|---|---|
| `vcmi` | 0.47 V | 0.52 V | 0.57 V |
| `vocm` | 0.85 V | 0.9 V | 0.95 V |
| Input signal's CM | vocm - 50 mV | vocm | vocm + 50 mV |
| ibias | 8 uA | 10 uA | 12 uA |

## Chopped mode

In the chopped mode the first stage's offset and flicker noise leave the ADC's low band. The
block `ota_chop` (`cells/ota_chop.spice`) holds two choppers, one between the top plates and
the pair's gates and one between the core's o1 and stage 2. Both are straight while `chop`
is low and crossed while it is high, so the signal keeps its sign and the first stage's
offset changes sign. `chop` may change only in phi1, while the top plates are tied to `vcmi`
and o1 is equalised. The ADC converts one sample in each state and averages each pair, which
cancels the first stage's offset and moves its flicker noise to half the sample rate. With
`chop` held low the OTA is the unchopped one, and every row above is judged that way.

The chop controller `logic/chop_control.sv` sets `chop` from the ADC's phi1 (`sample`):

| Port | Direction | Function |
|---|---|---|
| `clk` | input | controller clock, 50 MHz in the S/H, timed at 100 MHz |
| `rst_n` | input | asynchronous reset, active low |
| `sample` | input | the ADC's phi1, high while sampling, synchronous to `clk` |
| `mode[1:0]` | input | 00 off (`chop` low), 01 alternate each sample, 10 alternate every second sample, 11 pseudo-random (15-bit maximal-length LFSR, fixed seed) |
| `chop` | output | to the OTA's `chop` pin, straight from a flop |
| `chop_state` | output | the chop state of the held sample, for the ADC's de-chopper, straight from a flop |

`chop` changes only at the first `clk` rising edge that sees `sample` high after it was low,
and the mode is taken at that edge, so a mode change waits for the next phi1. `chop_state`
takes `chop` at the first edge of each hold and keeps it until the next hold begins.
`rst_n` clears every register at once and is released through a two-flop synchroniser. A
reset is a power-up reset or an abort: asserted in hold with `chop` high, it moves the
choppers with the loop closed, so the ADC must discard the sample held across it.

The chopped mode's rows, from the whole run:

| Row | Limit | Result | Bench |
|---|---|---|---|
| `main_chopped`, held output against 0.8 V in both chop states | <= 0.5 % | 0.061 % (ff_hot) | `sh_chop` |
| `settle_chopped`, settling to 0.05 % in both chop states | <= 300 ns | 154.2 ns (ss_hot) | `sh_chop` |
| `residual_offset`, offset after de-chopping, sigma of 40 samples at ss_cold | <= 0.1 mV | 0.0082 mV (1.35 mV in each state) | `ol_chop` |
| `chop_ron_in`, input chopper switch from 0 to 1.2 V | <= 1 kohm | 0.90 kohm (ss_cold) | `ron_chop` |
| `chop_ron_o1`, o1 chopper switch from 0.3 to 0.75 V | <= 200 ohm | 184 ohm (ss_hot) | `ron_chop` |
| `noise_chopped` (stretch), input noise from 1 Hz to 82.8 kHz, estimated from .noise | <= 11.5 uV | 5.54 uV (ss_hot), 12.54 uV unchopped | `noise_chop` |
| `logic_failures`, `logic_checks`, `logic_unknowns` | 0, >= 1000, 0 | 0, 77319, 0 | `logic` |
| `routed`, violations after detailed routing | 0 | 0 | `flow` |
| `setup_slow`, `hold_slow` (ss, 100 C, 1.60 V, 5 % derate) | >= 0 ns | 0.88 ns, 0.26 ns | `flow` |
| `setup_fast`, `hold_fast` (ff, -40 C, 1.95 V, 5 % derate) | >= 0 ns | 2.19 ns, 0.11 ns | `flow` |

`sh_chop` runs the whole S/H on transistors with the controller as its netlist of
sky130_fd_sc_hd cells, which `make logic-netlist` synthesises with yosys
(`tools/synth_cells.tcl`) and writes in the kit's SPICE pin order (`tools/cells_spice.py`).
The controller's testbench (`logic/chop_control_tb.sv`) checks every output at every clock
against a reference model and de-chops a real-valued model of the held samples. The flow
bench runs the kit's stock OpenROAD flow (`logic/config.mk`, `logic/constraint.sdc`) and
prints OpenROAD's own figures. `make chop-record` runs the Verilog-A model in the chopped
S/H for 400 samples a mode, with the controller in Icarus and a seeded flicker source, and
draws `doc/chop_record.png`: 5.38 uV rms in the band unchopped and 0.63 uV chopped at tt. The
chopper is simulated as its schematic.

## Results

The figures are from the whole run `signoff run signoff/ota.toml`, in which every bench
simulates all four blocks as extracted from their layouts (`make layout`, capacitance only),
with estimated wire loads on the nets between the blocks, in the S/H of kit switches and
capacitors. Each is the worst over the five corners (tt; ss at 1.62 V and ff at 1.98 V, each
at -40 and 85 C) unless a corner is named, with the chopper held low and simulated as its
schematic (signoff therefore labels every row "met on the schematic"). It ends SIGNOFF PASS:
every row is met, the chopped mode's among them.

| Row | Limit | Result, all four blocks extracted | Bench |
|---|---|---|---|
| Open-loop DC gain | >= 66 dB | 71.8 dB (ss_hot) | `ol` |
| Gain at typical (stretch) | >= 72 dB | 72.3 dB | `ol` |
| Differential-loop phase margin | >= 55 deg | 76.4 deg (ff_hot) | `lb_dm` |
| CM-loop phase margin | >= 50 deg | 56.3 deg (ff_hot) | `lb_cm` |
| Settling to 0.05 % | <= 300 ns | 154 ns (ss_hot) | `sh` |
| Held output against 0.8 V | <= 0.5 % | 0.061 % (ff_hot), 0.055 % at tt | `sh` |
| Offset sigma, 100 samples at ss_cold | <= 2 mV | 1.26 mV | `ol` |
| Samples of the first 40 with 66 dB and 6 mV | >= 38 | 40 | `ol` |
| Offset shift under a 0.5 mV/um gradient on the core's pair and load fingers | <= 0.25 mV | 0.020 mV (ss_cold) | `grad` |
| Output CM 10 us after power-up in hold, with zero input held | <= 10 mV | 1.92 mV (ff_hot) | `startup` |
| Power at typical | <= 1 mW | 0.632 mW | `startup` |
| Input noise at 100 kHz (stretch), estimated from .noise | <= 40 nV/rtHz | 24.2 nV/rtHz (ss_hot) | `noise` |
| Verilog-A model against the transistor S/H on settling | <= 15 % | 4.66 % (ff_hot) | `model` |

Each drawn block has its own configuration of kind analog, which ends SIGNOFF PASS: no DRC
error in the kit's KLayout deck or Magic's full rules, an LVS match, and the block's row at the
five corners with that block extracted and the others from their schematics, the chopper among them.

| Configuration | Row | Result | Area | Picture |
|---|---|---|---|---|
| `signoff/ota_core.toml` | `gain_core`, >= 66 dB | 71.8 dB (ss_hot) | 45.7 x 55.9 um, 2569 um2 | `doc/ota_core_layout.png` |
| `signoff/ota_stage2.toml` | `pm_diff_stage2`, >= 55 deg | 76.5 deg (ff_hot) | 105.4 x 79.8 um, 8405 um2 | `doc/ota_stage2_layout.png` |
| `signoff/ota_cmfb.toml` | `pm_cm_cmfb`, >= 50 deg | 57.0 deg (ff_hot) | 75.5 x 139.8 um, 10649 um2 | `doc/ota_cmfb_layout.png` |
| `signoff/ota_bias.toml` | `pm_vbp_bias`, >= 45 deg | 103.5 deg (ff_hot) | 57.4 x 48.0 um, 2753 um2 | `doc/ota_bias_layout.png` |

The project adds rows of its own, all met at every corner:

| Row | Limit | Result, all four blocks extracted | Bench |
|---|---|---|---|
| `input_window`, `vcmi` inside the pair's input window | >= 100 mV | 187 mV (ss_cold) | `icmr` |
| `switch_ron`, S/H switch resistance | <= 2 kohm | 1.56 kohm (ss_cold) | `ron` |
| `linearity`, half-scale against full-scale gain error | <= 0.05 % | 0.0048 % (ss_hot) | `sh` |
| `top_plate_floor`, lowest top-plate voltage | >= 50 mV | 177 mV (ss_hot) | `sh` |
| `memory`, held output's memory of the previous sample | <= 0.05 % | 1.8e-4 % (tt) | `sh` |
| `vocm_mismatch`, first 40 samples at ss_cold with the output CM within 10 mV at the operating point | >= 38 | 39 | `ol` |
| `startup_mismatch`, first 40 samples at ss_cold with the output CM within 10 mV 10 us after power-up with zero input held | >= 39 | 39 | `startup` |
| `pm_vbp`, phase margin of the vbp bias loop | >= 45 deg | 103.5 deg (ff_hot) | `lb_vbp` |
| `model_gain`, DC gain of the fitted model | >= 66 dB | 71.8 dB (ss_hot) | `model` |

`icmr`, `ron` and `ron_chop` hold kit devices alone, so their figures are schematic. The
chopper's devices change the order of the kit's mismatch draws, so the mismatch rows see
other parts than before it was added (1.11 mV of offset sigma and 40 of 40 in both output CM
rows then).

The range rows are worst over every combination of the range ends. `ol` and `lb_cm` take all
sixteen combinations. `sh` and `startup` tie the input signal's CM to `vcmi` and take eight.
The second column is from the whole run of `signoff/ota.toml`, the last two from the whole run
of `signoff/ota_skew.toml`, which ends SIGNOFF OPEN with the two output CM rows at sf_cold on
`signoff/pending`.

| Row | Limit | Five corners | sf_cold | fs_hot_lowv | Bench |
|---|---|---|---|---|---|
| `pm_cm_range` | >= 50 deg | 55.7 deg (ff_hot) | 63.1 deg | 59.9 deg | `lb_cm` |
| `gain_range` | >= 66 dB | 71.2 dB (ss_hot) | 71.3 dB | 68.9 dB | `ol` |
| `vocm_range` | <= 4 mV | 3.84 mV (ss_cold) | 6.28 mV, unmet | 2.44 mV | `ol` |
| `vocm_range_startup` | <= 4 mV | 3.52 mV (ss_cold) | 5.35 mV, unmet | 2.45 mV | `startup` |
| `tail_headroom_range` | >= 100 mV | 182.9 mV (ss_cold) | 143.5 mV | 520.8 mV | `ol` |
| `settle_range` | <= 300 ns | 182.1 ns (ss_hot) | 150.6 ns | 168.3 ns | `sh` |
| `main_range` | <= 0.5 % | 0.071 % (ss_cold) | 0.064 % | 0.092 % | `sh` |
| `linearity_range` | <= 0.05 % | 0.019 % (ss_cold) | 0.0072 % | 0.040 % | `sh` |
| `memory_range` | <= 0.05 % | 1.4e-3 % (ss_cold) | 3.4e-4 % | 1.4e-4 % | `sh` |
| `top_plate_floor_range` | >= 50 mV | 136.1 mV (ss_hot) | 153.7 mV | 146.6 mV | `sh` |

The output CM misses 4 mV at sf_cold because the tail works at the pair's hold-phase CM while
the CMFB's replica sits at `vcmi`, and the vbp units' output conductance turns the difference
into a load-current error. The design notes give the three attempts and the figures.

`make crossings` runs the shortest benches at fourteen crossings of the specification's
ranges, outside CI, with all four blocks extracted, at the nominal levels and at the range
rows' combinations of the operating ranges' ends. Before the chopper, every row that they feed
was met there but the two output CM range rows at sf, 1.62 V, -40 C (the corner sf_cold
above), with pm_cm 56.4 deg, settling 161.9 ns and gain 68.9 dB at their worst crossings. The
chopper's own benches were then run at the same crossings, where every row that they feed
is met (the o1 switch at 187 of 200 ohm at fs, 1.62 V, 85 C). The tables are in
`doc/design_notes.md`. Five planted faults are caught in the whole run. A Miller capacitor
tied to the other output (in the stage-2 script and schematic alike) fails `pm_diff`. The
pair's fingers grouped apart in the core's script (LVS still matches) fail `gradient`. The
CMFB's sensing resistors typed 100 times short in its script and schematic fail both `gain`
and `model_gain` (63.4 dB at ff_hot). A controller that lets `chop` change when `sample` falls
fails `logic_failures` (8040 failures). `signoff/pending` holds the two output CM rows of
`signoff/ota_skew.toml` at sf_cold.

## Use

```
make sim        # the main job: the S/H at typical
make test       # the tests
make check      # the tests and a whole signoff run on each configuration, as CI runs them
make datasheet  # the datasheet's plots in doc/, from runs of their own in build/datasheet
make logic      # the chop controller's testbench in Icarus
make flow       # the chop controller through the stock OpenROAD flow, in build/flow
make chop-record  # the model in the chopped S/H over 400 samples a mode, doc/chop_record.png
```

On a fresh machine `make sim` and `make test` do all the set-up. Every target first runs
`tools/install_deps.sh`, which checks for the EDA tools and the kit and installs numpy and
pytest into a virtual environment, `build/venv`, since a distribution Python is externally
managed (PEP 668) and refuses `pip` outside one. Where the distribution's venv package is
missing, the script installs it with apt. The Makefile puts `build/venv/bin` first on PATH,
so the tests and signoff's post and command steps run in that environment. The simulation
targets also draw the four blocks first (`make layout` writes `build/layout/BLOCK.gds` for
each, and a flat extraction of the core with the real net names, `build/layout/ota_core.ext`,
which the gradient bench reads). `make layout-png` redraws `doc/BLOCK_layout.png` from those
GDS files. `make icmr` and `make ron` print the input windows of the three pair types at
ss_cold and the switch resistance at ss_cold and ss_hot, and `make crossings` runs the
crossings. The simulation targets also synthesise the chop controller onto the kit's standard cells
(`make logic-netlist`, `build/logic/chop_control.spice`). CI runs `.ci/run`, which is `make
check` after the same set-up, and then prints `signoff/pending`.

## Behavioural model

System decks that are too long for the transistors (linearity, long spectra) use `ota_va`, a
Verilog-A model of the whole OTA in `model/ota.va`. Its ports are those of the transistor top
`ota`, in the same order. `make model` compiles it with OpenVAF into `build/model/ota.osdi`,
which ngspice loads through OSDI. The parameters are fitted per corner from block runs by
`model/fit.py`, which writes a file `ota_model.spice` holding the `.model` card and a
subcircuit `ota_model`. The whole run leaves one for each corner in the `model` bench's run
folders (`build/signoff/ota/spec/model/tt/ota_model.spice` for tt), and `signoff sim
signoff/ota.toml model --corner tt` leaves it in `build/signoff/ota.sim.model/spec/model/tt/`.
A deck then swaps the
transistor OTA for the model by instantiating `ota_model` instead of `ota`:

```
* S/H on the behavioural OTA at tt
.include build/signoff/ota/spec/model/tt/ota_model.spice
...
Xdut vdd 0 ibias vocm vcmi inp inn outp outn rst chop ota_model
Vchop chop 0 0
...
.control
pre_osdi build/model/ota.osdi
set num_threads=1
tran 0.1n 2u
.endc
.end
```

Run it from the top of the project after `make model`, since both paths are relative.

Each side of the model is the half circuit of a two-stage Miller amplifier. The first stage
drives a current i1 out of o1p and into o1n, so o1p falls as vid rises, and the equaliser
conducts grst between o1p and o1n:

```
vid  = V(inp) - V(inn) + vos
i1   = i1max * tanh(gm1 * vid / (2 * i1max))
grst = (1 + tanh((V(rst) - V(vdd) / 2) / 50 mV)) / (2 * ron_rst)
```

The o1 nodes are internal and sit at 0 V from vss at balance. Each drives its side's output
through gm2, inverting, with the Miller capacitor and its nulling resistor from o1 to the output
of the same side. At DC, V(outp) - V(outn) = A0 * vid with A0 = gm1 * r1 * gm2 * r2. The
unity-gain frequency is near gm1 / (2 pi cc), each output slews at i1max / cc, and the
equaliser is half on at V(vdd) / 2. There are no events (`cross`, `timer`, `transition`, `@`
blocks), because OpenVAF compiles them and simulates them wrongly. Every model current except
that of the input capacitors returns to vss, so no DC current flows into `vocm`, `inp` or `inn`.
The offset's sign follows `chop` through vos * -tanh((V(chop) - V(vdd) / 2) / 50 mV), so the
model chops its offset as the transistors do, with no event. The `vcmi` pin is there so that
the model drops into a transistor deck unchanged. It draws no
current, and the model does not use its level.

| Parameter | Unit | Meaning |
|---|---|---|
| `vos` | V | input offset, a source in series with `inp` (the `ol` bench's `offset_mv` / 1000) |
| `gm1` | S | first-stage transconductance, gm1 * vid / 2 into each o1 node for small vid |
| `i1max` | A | largest first-stage current into each o1 node, half the tail current |
| `r1` | ohm | differential-mode resistance of each o1 node |
| `r1cm` | ohm | common-mode resistance of each o1 node |
| `c1` | F | capacitance of each o1 node to vss, Cc not included |
| `gm2` | S | second-stage transconductance of each side, o1p to outp |
| `r2` | ohm | output resistance of each side, returned to V(vocm) with its current going to vss |
| `c2` | F | output capacitance of each side to vss, Cc and the load not included |
| `cc` | F | Miller capacitor of each side, o1p to outp in series with `rz` |
| `rz` | ohm | nulling resistor of the Miller zero |
| `cin` | F | input capacitance of each side to the pair's common source, a node that follows the inputs' mean |
| `gcm` | S | CM error transconductance, gcm * ((V(outp) + V(outn)) / 2 - V(vocm)) into each o1 node |
| `ron_rst` | ohm | on-resistance of the o1 equaliser while `rst` is high |
| `idd` | A | supply current from vdd to vss |
| `rbias` | ohm | resistance of the `ibias` pin to vss at the operating point |

The input capacitance must be fitted with care, because it sets the S/H's feedback factor in
hold, 1 pF / (1 pF + cin), and with it the settling. `tests/test_model_va.py` compiles the model
and runs it in small decks of ideal sources (`tests/cases/model_*.sp`), checking gain, offset,
slew, poles, reset, the CM loop and the input current against their known answers.

## Tools

- `signoff`, the project's sign-off command, on the machine image. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
  is on `signoff/pending`.
- ngspice 45 and the SKY130 kit (`sky130A` under `$PDK_ROOT`, with `sky130_fd_pr` and
  `sky130_fd_sc_hd`).
- OpenVAF (`openvaf`) for the behavioural model.
- Icarus Verilog (`iverilog`, `vvp`) for the controller's testbench and the long record's
  d_cosim, yosys for its synthesis onto the kit's cells, and OpenROAD with
  OpenROAD-flow-scripts (`$FLOW_HOME`, /opt/orfs/flow by default) for its flow.
- Magic and KLayout (with its Python module in `/opt/eda/bin/python3`, for the layout picture).
- Python 3 with its venv module, and GNU make. numpy and pytest go into `build/venv` from
  PyPI where they are missing. The datasheet's plots also need matplotlib, which `make
  datasheet` installs into the same environment when it is missing.

The design is described in `doc/design_notes.md` and its review in `doc/design_review.rst`.
