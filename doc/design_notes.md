# Design notes

These notes explain abate-skew: why the pair is what it is, where the levels sit, how the core
is drawn, and what went wrong on the way. Unless a figure names another run, it is from the
whole run `signoff run signoff/ota.toml`, with the drawn core extracted and the other three
blocks from their schematics.

## Pair choice and input common mode

The `icmr` bench (`make icmr` at ss_cold, and at every corner in the whole run) places three
first stages side by side, each sized for the same transconductance: the product's
pfet_01v8_lvt pair, a regular pfet_01v8 pair and an nfet_01v8 pair. Each has its tail and its
drains held at the level that its second stage's gate would set. The window is where the
short-circuit differential transconductance stays within 3 dB of its peak, so a starved tail
and a pair in triode both end it.

| Pair | gm at peak, ss_cold | Window at ss_cold, 1.62 V | Width |
|---|---|---|---|
| pfet_01v8_lvt | 449 uS | -0.17 to 0.78 V | 955 mV |
| pfet_01v8 | 455 uS | -0.60 to 0.37 V | 972 mV |
| nfet_01v8 | 420 uS | 0.76 to 1.19 V | 425 mV |

The two pfet windows are equally wide, so width alone does not decide. We build the low-Vt
pair because its window sits 0.4 V higher. With the regular pair `vcmi` would have to be near
0 V, and in hold the top plates swing about 0.27 V below `vcmi`, so they would go below ground
and the off nfet switch to `vcmi` would drain signal charge. With the lvt pair and `vcmi` =
0.6 V the top plates stay above 225 mV at every corner (row `top_plate_floor`).

The lvt pair's window runs from -0.03 to 1.15 V at tt, -0.01 to 0.99 V at ss_hot, -0.04 to
1.29 V at ff_cold and 0.11 to 1.50 V at ff_hot, so 0.6 V is 182 mV inside at ss_cold, the
nearest edge (row `input_window`). The transconductance edge is not the whole story at the
bottom: at ff_hot the gain falls before the transconductance does, because the pair's drain
sits at the second stage's Vgs. At `vcmi` = 0.5 V the gain at ff_hot was 69.9 dB against
71.1 dB at 0.6 V (`signoff sim ... ol --corner ff_hot --at vcmi=0.5,0.55,0.6`), and at 0.45 V,
in the core's own block bench before the driver became lvt, it was 65.2 dB. At the top, the tail has only 144 mV of
saturation margin at ss_cold, and its current sags there, which is the largest term of the
output CM error below.

## Switches

The S/H switches are transmission gates of nfet_01v8_lvt (8/0.15) and pfet_01v8_lvt
(16/0.35). The `ron` sweep (`make ron`) passes 0 V to vdd through them at 1.62 V. The worst
on-resistance is 1.56 kohm at ss_cold and 0.82 kohm at ss_hot (1.44 and 0.81 kohm at 0.9 V).
Half those widths gave 3.4 kohm at ss_cold. The top-plate switch works near `vcmi`, so it is an
nfet_01v8_lvt alone (2/0.15): 1.07 kohm at ss_cold and 1.39 kohm at ss_hot at 0.6 V.

## Operating point

| Device | Id | gm/Id | Sat. margin, ss_cold | Note |
|---|---|---|---|---|
| tail, 30 vbp units | 60 uA | 11 | 144 mV | pfet_01v8_lvt, 4 um fingers |
| pair, 4 fingers a side | 30 uA a side | 12 | 695 mV | 25/1.5 fingers, 150 um2 a side |
| load, 4 fingers a side | 30 uA a side | 11 | 445 mV | nfet_01v8 7.5/4, all on vcmfb |
| stage-2 driver | 105 uA | 17 | 843 mV | nfet_01v8_lvt 210/2 |
| stage-2 source load, 50 vbp units | 105 uA | 11 | 604 mV | pfet_01v8_lvt |
| CMFB error pair | 10 uA | 17 | 79 mV | nfet_01v8_lvt, eight 4/1 a side |
| CMFB tail, reference units | 10 uA a side | 16 | 221 mV | nfet_01v8 4/4 |

Currents and gm/Id are at tt; margins (Vds - Vdsat) are from the `ol` bench at ss_cold. The
margins of the core's devices are those of the first cut's schematic, because the extracted
core's devices are renumbered and cannot be probed. `ol` now prints the core's headroom from
its nets instead: at ss_cold the tail has 253 mV of Vsd and the pair 796 mV.

## Layout

The core is drawn by `layout/ota_core.tcl` in batch Magic from the kit's device generators.
`make layout` writes `build/layout/ota_core.gds` and a flat extraction that keeps the real net
names, `build/layout/ota_core.ext`, where each finger appears with its position and terminal
nets. `make layout-png` draws `doc/ota_core_layout.png` from the GDS (`layout/plot_layout.py`).
Every finger is a single-finger generator cell without a ring of its own, and the fingers of a
row abut so that neighbours share one 0.29 um diffusion.

| Row | Fingers | Order | Pitch | Shared diffusions |
|---|---|---|---|---|
| tail, top | 30 pfet_01v8_lvt 4/1, gate vbp | 30 units | 1.29 um | vdd and tail in turn |
| pair, middle | 10 pfet_01v8_lvt 25/1.5 | D A B B A A B B A D | 1.79 um | o1p o1p tail o1n tail o1p tail o1n tail o1p o1p |
| load, bottom | 10 nfet_01v8 7.5/4, gate vcmfb | D A B B A A B B A D | 4.29 um | o1p o1p vss o1n vss o1p vss o1n vss o1p o1p |

The three rows are centred on one vertical axis, so the load row's centroid lies on the
pair's. The pair sits in its own n-well inside one n-tap guard ring, and the pair's source rail
lands on the ring, so the well is the tail node. The tail row has its own n-well with a tap
strip at vdd above it, and a substrate tap strip at vss runs under the loads. An m2 rail
runs across each row for every diffusion net, with vias on each diffusion of that net (the
pair's tail rail is 6 um wide and 18 um long). Gates reach m2 bars above and below the rows
through m1 stubs. Metal 3 takes o1p (left) and o1n (right) down to the loads, the tail node
down from the tail row, and vdd to the gates of the pair's dummies.

The script works out the net of each shared diffusion from the row's order string. Neighbours
of two kinds meet on the source, a run of one kind alternates from there, and an end dummy
takes the net that it shares. For D A B B A A B B A D this puts both end drains, and so both
dummies, on o1p, as the schematic has them. The order D A B B B B A A A D gives every finger
the same nets and still matches LVS, while D A A B B A A B B D puts the dummies on the tail
node and fails LVS. The sizes and the tail's unit count are variables at the top of the
script, and the rows and rails follow them.

These figures are from the extracted layout, `signoff run signoff/ota_core.toml` (about 5 s):

| Check or figure | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS | 50 devices and 8 ports match |
| Area (`ota_core.area_um2`) | 2569 um2, 45.7 by 55.9 um |
| Wiring capacitance (`ota_core.wiring_fF`) | 346 fF |
| `gain_core` at tt, ss_cold, ss_hot, ff_cold, ff_hot | 72.22, 72.25, 71.74, 72.66, 71.32 dB |

The other blocks are schematic in this run. At tt the gain equals the schematic's 72.2 dB
(`signoff sim signoff/ota.toml ol --corner tt`). Most of the wiring capacitance is in the
wells: 83 fF from the pair's well (the tail node) to the substrate and 32 fF from the tail's
well (vdd). o1p carries 73 fF of wiring capacitance and o1n 50 fF. The dummies' diffusions
and gates and the longer of the two drain straps are on the o1p side.

## Gradient

The `grad` bench applies a linear threshold gradient of 0.5 mV/um to the fingers of the pair
and of the loads (every device of `ota_core` whose gate is on inp, inn or vcmfb) and reports
how far the input offset moves. `tools/gradient.py` reads each finger's position from the
flattened Magic extraction of the drawn core (`build/layout/ota_core.ext`). A finger's
position is the centre of its gate, taken from the gate's lower-left corner and its l and w
in the `device` line, with the generators' vertical poly, in the length unit of the file's
`scale` line. The gradient is taken about x0 (or y0), the centroid of those fingers, so each
finger gets dVt = g (x - x0).

The extracted netlist that signoff writes does not keep the layout's device order, so we
match the two files by model and terminal nets. Fingers with the same model, gate, pair of
diffusion nets and body are parallel, and only their set of positions matters, so a group's
positions are handed to that group's devices in the netlist in any order. A layout net that
has no label (the tail, for example) is named from the devices around it when they all
agree. A group whose count differs between the two files, a net or a finger that cannot be
matched, or a finger whose size differs by more than 1 % stops the tool with a message.

Each chosen finger's gate is moved behind its own DC source. A positive dVt raises |Vt| of
either type, so the internal gate of an nfet sits dVt below its gate net and that of a pfet
sits dVt above. The bench runs the open-loop fixture of `ol` (its DC servo nulls the
differential output) once on the netlist as it is and once for each of +x, -x, +y and -y.
It prints each direction's shift against the first run and the worst magnitude as
`shift_mv`. For an ABBA row the first-order shifts cancel and only a small second-order
residue is left, the same for +x and -x. Grouped fingers (the layout fault) move the offset
by the distance between the two sides' centroids times g.

## Crossings

`make crossings` runs `ol`, `lb_dm`, `lb_cm`, `sh` and `startup` once at fourteen crossings of
the specification's ranges, with the configuration `crossings/ota.toml` (outside `signoff/`,
so CI does not run it). The table is from that run (`build/crossings/spec/values.csv`), with
the drawn core extracted and the other blocks from their schematics. Every row of the
specification that these benches feed is met at every crossing. The stretch gain of 72 dB,
which is only asked at typical, is missed at seven of them (70.0 dB worst, fs at 1.62 V, 85 C).

| Crossing | Conditions | Gain (dB) | pm_diff (deg) | pm_cm (deg) | Settling (ns) | Held error (%) | Output CM (mV) | Memory (%) |
|---|---|---|---|---|---|---|---|---|
| ff_lv_cold | ff, 1.62 V, -40 C | 72.14 | 78.1 | 56.2 | 109.8 | 0.061 | 0.98 | 7.8e-07 |
| ff_lv_hot | ff, 1.62 V, 85 C | 70.73 | 76.5 | 53.1 | 124.0 | 0.074 | 0.16 | 4.8e-07 |
| ss_hv_cold | ss, 1.98 V, -40 C | 72.85 | 83.1 | 66.3 | 128.1 | 0.046 | 0.34 | 1.2e-04 |
| ss_hv_hot | ss, 1.98 V, 85 C | 72.33 | 80.0 | 63.2 | 147.5 | 0.049 | 1.19 | 2.8e-07 |
| sf_lv_cold | sf, 1.62 V, -40 C | 71.86 | 79.7 | 63.6 | 118.2 | 0.058 | 4.61 | 4.7e-05 |
| sf_lv_hot | sf, 1.62 V, 85 C | 71.30 | 77.5 | 61.8 | 131.1 | 0.063 | 4.42 | 5.4e-07 |
| sf_hv_cold | sf, 1.98 V, -40 C | 72.46 | 80.9 | 62.0 | 113.3 | 0.051 | 0.08 | 5.7e-07 |
| sf_hv_hot | sf, 1.98 V, 85 C | 71.86 | 78.2 | 58.8 | 130.9 | 0.055 | 0.79 | 4.7e-07 |
| fs_lv_cold | fs, 1.62 V, -40 C | 72.30 | 80.1 | 61.2 | 126.2 | 0.056 | 0.89 | 2.3e-07 |
| fs_lv_hot | fs, 1.62 V, 85 C | 70.00 | 78.2 | 58.5 | 143.5 | 0.074 | 0.04 | 3.3e-07 |
| fs_hv_cold | fs, 1.98 V, -40 C | 72.81 | 81.3 | 60.6 | 121.7 | 0.050 | 0.92 | 6.4e-06 |
| fs_hv_hot | fs, 1.98 V, 85 C | 70.57 | 79.0 | 57.6 | 140.8 | 0.063 | 2.21 | 1.6e-07 |
| ss_rc_low | ss, 1.62 V, -40 C, res and cap low | 72.28 | 75.9 | 55.8 | 104.4 | 0.058 | 1.56 | 3.7e-06 |
| ff_rc_high | ff, 1.98 V, 85 C, res and cap high | 71.35 | 80.9 | 63.9 | 154.9 | 0.055 | 1.61 | 8.5e-06 |

The output CM column is `startup.vocm_err_mv`, the held error is `sh.gain_err_pct` and the
memory is `sh.memory_pct`. Before the repairs of the reset, the output CM and the unit copies,
the first cut read 10.4 to 17 mV of output CM at four of these crossings (sf at both ends, fs
hot, ss at 1.98 V hot), and `lb_cm` failed at ss, 1.98 V, 85 C, where its 1 kHz sweep start
read -45.9 deg.

## Behaviour worth knowing

- **Output common mode.** The CMFB sets the load current, so the output CM sits off `vocm` by
  the mismatch between the loads' nominal current and the tail current, divided by the CM
  transconductance. That transconductance is fixed by the CM crossover, so every 1 % of
  current error costs about 1.8 mV at ss_cold and 2.5 mV at ff_hot. The tail's current moves
  with its Vsd, from 53.3 uA at ss_cold (253 mV) to 64.4 uA at ff_hot (969 mV), and the first
  cut took the loads' nominal current from vbn. With the tail written as 30 separate units
  the output CM was 12.1 mV high at ss_cold and 12.1 mV low at ff_hot (`ol`, schematic), and
  40 mismatch samples spread to 20 mV, mostly from the four vbp units that the tail copies.
  The CMFB's reference now comes from a replica of the input branch: 30 vbp units into eight
  pair fingers whose gates sit at 2/3 of `vocm`, that is at `vcmi`. The replica carries half
  the tail current within 0.05 % at all five corners, because its units see exactly the
  tail's Vsd. It feeds 60 nfet units in a cascode whose gate is on `vocm`, which puts their
  drains at the error pair's sources, and the error pair's tails copy them. The reference-side
  pfet diodes and the mirror are degenerated by 0.2 V, and the error pair is eight 4/1
  units a side. What remains is the matching of the tail's own 30
  units against the replica's (about 1.9 % of current), of the mirror (0.9 %), of the vcmfb
  diode against the loads (0.6 %) and the error pair's offset. These are sigmas over 40
  samples at ss_cold of an operating-point run that printed the branch currents, on the
  schematic before the last trim. With the extracted core, the vcmfb diode doubled (below)
  and everything else in, `ol` at ss_cold puts 39 of the first 40 samples within 10 mV, with
  a sigma of 2.8 mV and 12.8 mV worst over 100 samples, and `startup` spreads from 0.2 to
  14.7 mV over 40 samples (`signoff sim signoff/ota.toml ol --corner ss_cold` and `startup
  --samples 40`). Without mismatch `startup` reads 2.18 mV at worst (ss_cold).
- **The CM loop's second pole.** The vcmfb node carries the eight L = 4 load gates. With the
  replica CMFB and the extracted core, pm_cm was 49.0 deg at ff_hot. The vcmfb diode is now
  four load fingers at 30 uA fed by a six-unit mirror, twice the diode's transconductance for
  the same loop gain, so the crossover stays at 4.65 MHz (tt) and pm_cm is 52.1 deg at ff_hot.
  The extra 15 uA costs 27 uW.
- **Reset of the OTA in phi1.** In phi1 the output switch shorts outp to outn, and the step
  that this puts through the Miller capacitors throws o1 apart. Without help o1 relaxes only
  through the first stage's output resistance, so at the end of phi1 o1p - o1n was still
  about 0.30 V after a full-scale sample (`sh` at tt, figure `o1_reset_mv`, 305 mV worst).
  At the start of hold the output then ran 0.3 V the wrong way, and the held value
  remembered the previous sample by 0.072 % (`memory_pct`). An nfet_01v8_lvt switch (2/0.15)
  in `ota_stage2` now equalises o1p and o1n while `rst` is high. It opens with phi1, after
  phi1e, and its channel charge goes to both sides alike. With it `o1_reset_mv` is below
  1 uV and `memory_pct` below 2e-5 % at tt and ss_cold, and settling at tt went from 155 to
  127 ns (`sh`, schematic).
- **Half against full scale.** The `sh` bench compares half and full scale only after the
  same previous sample, so that `linearity` measures the gain's dependence on amplitude alone.
- **The vbp loop.** vbp is made by a loop: the vbp units, the PMOS cascode that holds their
  drains, and the level shift from the cascode's drain back up to vbp. The `lb_vbp` bench
  breaks it at the units' gates (`ota_bias_loop` brings them out on their own pin, and
  `ota_bias` joins the two) and loads vbp with its 160 user units. The return ratio is about
  3.6 at low frequency with its dominant pole near 1 MHz on the users' gates, and crosses
  over at 3.8 to 5.8 MHz with 104 to 107 deg of margin (tt, ss_cold, ff_hot, schematic). The
  shift bypass puts a zero near the crossover, which is why the margin is above 90 deg.
- **The common-mode loop through the sampling capacitors.** In hold the input common mode
  follows the output common mode through the capacitors, and the tail's output conductance
  turns that into first-stage current. This path is regenerative. At tt it has a loop gain
  above one on its own, far below that of the CMFB. The `lb_cm` bench therefore breaks the CM
  loop at o1, where both paths pass, and not at vcmfb (see the design review).

## Behavioural model

`model/ota.va` is the half circuit of a two-stage Miller amplifier on each side. Its elements
are fitted at each corner by `model/fit.py` from runs of the blocks, with the drawn core
extracted, so that the model sees the same circuit as every other bench.

- **Y parameters of the stages.** An AC run at the open loop's operating point puts a port on
  the inputs, on o1 and on the outputs. The o1 and output ports are voltage sources coupled
  through 1 F, which leave the operating point alone and hold their node at AC ground when
  their AC is zero. Driving one port at a time and reading the port currents gives gm1 and the
  input capacitance (from the inputs), 1/r1, c1 and gm2 (from o1), and 1/r2, c2 and the Cc-Rz
  branch (from the outputs). The branch gives cc and rz directly, since 1/Y of a series RC is
  rz + 1/(s cc). r1 is then set so that gm1 r1 gm2 r2 equals the open loop's gain, which is
  where `model.gain_db` comes from.
- **Slew.** The first stage's current is read while the input difference is ramped over
  +-0.6 V and o1 and the outputs are held at their operating-point levels. Its plateaus give
  i1max, 4 to 9 % above half the balanced tail current, because the tail's current rises once
  the pair has switched. The model limits the first stage's current with a tanh of the same
  slope at zero.
- **Common mode.** The CM loop is taken from the `lb_cm` deck itself: its crossover fc gives
  gcm = 2 pi fc cc, since o1 is a Miller node in common mode too, and its DC loop gain gives
  the CM resistance of o1. The CMFB's transconductance falls with frequency (157 uS at low
  frequency, about 121 uS at 1 to 4 MHz at tt), so gcm is about 0.7 times its low-frequency Y
  reading. The product of gcm and r1cm agrees with the Y readings within about 8 %.
- **What the model leaves out.** Both transistor transconductances lag in phase (the driver's
  Y data read about gm2 - j omega 0.66 pF), which gives the transistors an effective
  right-half-plane zero near 110 to 160 MHz and a second pole 1.25 to 1.35 times higher than
  the elements' (two-pole fits of the open loop with 2 pF loads, both printed by the `model`
  bench). The model is therefore 2 to 3 deg more stable in unity feedback, with a unity-gain
  frequency 1 to 2 % lower. The model has no output clipping at the rails and no noise.

Against the transistor S/H, with one full-scale step of each sign, the model's settling time is
within 1.9 to 4.1 % at the five corners. The worst is at ff_hot, where the model settles the
rising step in 122.2 ns against the transistors' 117.4 ns. Its
fitted gain is that of the open loop, 71.3 dB at ff_hot. These are from `signoff sim
signoff/ota.toml model` at the five corners, with the core extracted.

## Design failures

| What failed | Cause | Fix |
|---|---|---|
| vbp from a plain pfet diode was -4.9 % at ss_cold and +4.0 % at ff_hot | the diode's Vsd equals its Vsg (0.39 to 0.77 V), the users' is about 0.5 V | a PMOS cascode holds the vbp units' drains near vdd - 0.5 V, biased by a resistor drop and a level shift |
| vbp +3 % at ff_hot | the cascode-gate sink was 4/1 with a 1 V drain | a long-L sink, 7/4 |
| the cascode-gate sink in triode | a 16/4 sink drew 2.1 uA, since long-L devices carry more current per W/L here | 7/4 at 1 uA |
| the PMOS cascode out of saturation at ff_hot | Vsg is only 0.39 V there | a quarter-density cascode and a 0.35 V shift |
| vbp impedance peaked at twice its low-frequency value near 12 MHz | the shift resistor and the cascode node add a pole to the vbp loop | 0.3 pF MIM across the shift resistor |
| the tail carried 46 uA instead of 56 uA | its 20 um fingers fall in another model bin than the 4 um vbp unit | 4 um fingers for every device on vbp or vbn |
| a 10-finger CMFB tail was 2.6 % off 10 vbn units | the kit scales the corner threshold shift with total width | repeated W=4 nf=1 units |
| ff_hot gain 65.2 dB at `vcmi` = 0.45 V | the pair had about 0.34 V of Vsd, since o1 sits at the driver's Vgs | an lvt driver and `vcmi` = 0.6 V |
| stage-1 gain 33.8 dB at ff_hot | 1.5 um loads | 4 um loads (7.5/4 fingers) |
| stage-2 gain 33.3 to 34.2 dB | the lvt driver's output conductance at 60/1 | 160/1.5, then 210/2 for 72 dB at tt (71.98 dB at 1.5) |
| a pole-zero doublet slowed settling by 10 ns at ss_hot | Rz of 1.2 kohm | Rz of about 850 ohm |
| CM crossover near 8.4 MHz | the lvt error pair runs at gm/Id 13 to 15 | the error pair's tail split, with about 3 kohm between its sources |
| output CM 11 mV off `vocm` at ss_cold and ff_hot | 8 kohm of error-pair degeneration left the CM transconductance too low for the tail's current swing over corners | 3 kohm, trading CM phase margin (54 deg at ff_hot) for CM accuracy |
| CMFB load current +8.8 % at ff_hot | channel-length modulation of 1 um pfet mirrors at unequal Vsd | 2 um mirrors |
| the loop-break benches measured no loop | the static hold clocks were inverted (phi1 high) | phi2 high, phi1 and phi1e low |
| top plates at 0.3 V instead of `vcmi` in the loop-break benches | gmin (1e-12 S) against the 1 Tohm DC path | gmin 1e-15 S |
| top plates at 0.22 V at ff_hot with 1 Tohm | leakage of the off devices on the top plates at 85 C, about 1 pA | a 10 Gohm DC path and the sweep from 1 kHz |
| the CM return ratio at vcmfb started at 180 deg | the regenerative path through the capacitors has a loop gain above one, so the return ratio at vcmfb has an open-loop right-half-plane pole | the CM loop broken at o1 in common mode |
| every settling time read as the whole phase | the clock's complement switches one buffer delay before phi2's mid-edge and disturbs the output | the measurement stops 2 ns before that edge |
| half-scale gain error 0.16 % away from full scale | the half-scale steps followed a sample of the other sign (memory, above) | compare steps after the same previous sample |
| o1p - o1n still 0.30 V at the end of phi1 and 0.072 % memory of the previous sample (`sh`, tt) | the output short in phi1 throws o1 apart through Cc, and o1 relaxes only through the first stage's output resistance | an o1 equaliser (nfet_01v8_lvt 2/0.15) on `rst` in phi1, row `memory` |
| 0.74 mV left on o1 at the end of phi1 at ss_cold (`sh`) | a 0.5/0.15 equaliser | 2/0.15 |
| the CMFB's pfet diodes (6/2, two fingers) and 1.5x mirror (9/2, three fingers) and the bias cascodes (40/1 and 36/1) were each one device | the kit scales the corner threshold shift by total width, so a 2:3 ratio of different widths is not 2:3 at ss and ff | every copy written as repeated units (3/2 pfet, 4/1 nfet) |
| output CM 12.1 mV high at ss_cold and 12.1 mV low at ff_hot once the tail was 30 units (`ol`), 40 samples of `startup` at ss_cold up to 26 mV | the loads' nominal current came from vbn while the tail's moves with its Vsd (53.3 to 64.4 uA) and with the four vbp units it copies | the CMFB's reference from a replica of the input branch on vbp |
| the replica 4.6 % below half the tail at ss_cold | its finger gates sat on an nfet Vgs (0.66 V at ss_cold, 0.53 V at ff_hot) instead of vcmi | finger gates at 2/3 of vocm from a divider of three equal resistors |
| the reference's copy into the error-pair tails 5.8 % low at tt | the reference units' drains at their Vgs (0.58 V) against 0.25 V at the tails | a cascode whose gate is on vocm, at the error pair's density |
| 27 of 40 samples within 10 mV (`ol` at ss_cold) | a 4/1 error pair, undegenerated 3/2 diodes and mirror | eight 4/1 units a side, 0.2 V of degeneration on the reference side and the mirror |
| pm_cm 42 deg at ff_hot (`lb_cm`) | 3/4 diode and mirror units put a pole on diode_ref near 27 MHz | 3/2 units kept |
| pm_cm 49.4 deg at ff_hot (`lb_cm`) | the eight-unit pair with 5 um of degeneration raised the CM crossover | 7 um (about 6 kohm) |
| outputs latched at vdd in `startup` at ss_cold, and in 1 of 40 samples with half the degeneration | a degenerated sense-side diode cannot carry the whole tail current with the outputs high, so the reference side stayed on | the sense-side diodes undegenerated, the mirror resistors 4.4 % shorter to restore the balance |
| `lb_cm` at ss_hot gave no margin: phase -45.4 deg at the 1 kHz sweep start | the CM loop's dominant pole sits near 1 kHz, and the replica CMFB moved it lower | the loop-break benches sweep from 1 Hz, with an inductive top-plate DC path, and `tools/loopgain.py` takes the DC phase from a one-pole fit to the first two points |
| pm_cm 49.0 deg at ff_hot on the extracted core (`lb_cm`), 50.7 deg on the schematic | the vcmfb pole, about 1.7 pF of load gates on a two-finger diode, and the extracted core's capacitance on o1 and the tail | a four-finger vcmfb diode at 30 uA with a six-unit mirror, the same loop gain: 52.1 deg |
| every bounding box that the script read from a generated finger was one internal unit | a helper proc named `snap` replaced Magic's own `snap` command | the helper renamed |
| mcon spacing (mcon.2) and met1 width at the four corners of the guard ring | the ring's mcon strips on all four sides meet at the corners | mcon and m1 on the ring's left and right sides only, where the tail rail lands |
| port labels drawn over a whole gate bar were moved onto via1 and via2 | Magic moves a label whose box covers a via onto the via's type | each label on a 0.1 um box between two vias |
| met1 spacing (met1.2) between gate stubs with a trial tail of L = 0.5 um | a via's m1 is 0.1 um wider than its 0.6 um stub, which the 0.79 um pitch does not leave room for | the stub narrowed to the pitch less 0.24 um |
| LVS: the gates of the pair's dummies on a net of their own, off vdd | the vdd straps were placed from a variable that the next line had reused for the tail rail's extent | the gate bar's extent kept under its own name |
| the replica's eight pair fingers were named XRP1 to XRP8, as the CM sensing resistors XRP1 to XRP4 are | a copy of the unit names; ngspice kept both sets, since a resistor and a MOSFET expand to devices of different names | the fingers renamed XRF1 to XRF8 |
| the fit's slew run took 9 to 25 s and its current was noisy | in a transient a 1 F port's current is a numerical derivative, and the solver took about 20 iterations a step | o1, the outputs and the servo held by sources set to their operating-point levels, about 2 s |
