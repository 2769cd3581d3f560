# Design notes

These notes explain abate-skew: why the pair is what it is, where the levels sit, how the core
is drawn, and what went wrong on the way. Unless a figure names another run, it is from the
whole run `signoff run signoff/ota.toml`, with all four blocks extracted from their layouts.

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
| CMFB tail, 20 reference units | 20 uA | 16 | 221 mV | nfet_01v8 4/4, one tail for both sides |

Currents and gm/Id are at tt; margins (Vds - Vdsat) are from the `ol` bench at ss_cold. The
margins are those of the first cut's schematic, because extracted devices are renumbered and
cannot be probed, and the CMFB's tail was then two tails of ten units. `ol` now prints the
headroom from nets instead: at ss_cold the tail has 253 mV of Vsd and the pair 796 mV, and
the stage-2 drivers have 899 mV of Vds and their source units 721 mV of Vsd (`driver_vds_mv`,
`source_vsd_mv`).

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

### Stage 2, the CMFB and the bias block

The other three blocks are drawn the same way, each by its own script (`layout/ota_stage2.tcl`,
`layout/ota_cmfb.tcl`, `layout/ota_bias.tcl`) from the kit's generators, with no router, and
each has a configuration of kind analog that holds its one row with that block extracted and
the others from their schematics. The four scripts share their geometry helpers
(`layout/common.tcl`), and the core and the bias block also share the procs that place a row
of abutted fingers and work out its diffusion nets (`layout/rows.tcl`). The figures below are from those runs
(`signoff run signoff/BLOCK.toml`), which end SIGNOFF PASS with no DRC error in either deck.

| Block | Size | Area | Wiring | LVS | Row, worst of five corners |
|---|---|---|---|---|---|
| `ota_stage2` | 105.4 x 79.8 um | 8405 um2 | 843 fF | 113 devices, 8 ports | `pm_diff_stage2` 77.6 deg (ff_hot) |
| `ota_cmfb` | 83.5 x 144.5 um | 12069 um2 | 431 fF | 90 devices, 8 ports | `pm_cm_cmfb` 61.2 deg (ff_hot) |
| `ota_bias` | 57.4 x 48.0 um | 2753 um2 | 202 fF | 49 devices, 5 ports | `pm_vbp_bias` 103.5 deg (ff_hot) |

- **Stage 2** is two halves mirrored about the centre line, plus side on the left. Both sides'
  source units share one n-well at the top, two rows of 25 abutted 4/1 units a side with a
  vdd tap strip between them and the vbp bars joined on the centre line. Below them are a vss
  tap strip and the two nf=21 drivers. Their drains go to a 2 um m2 rail over the top of the
  fingers only, since a rail over the whole finger put 27 fF between o1 and the output (now
  19.5 fF). The equaliser sits between the two gate bars, and each Rz sits below its driver's
  inner end with its head on the gate bar, which keeps o1 at about 51 fF of wiring a side.
  Cc is four 21.5 um plates a side, with the bottom plates (m3) filled into one plate on the
  output and joined to an m3 strap on the block's outer edge, and the top plates joined in m4
  down to Rz. The schematic writes each plate with its top plate (m4) first.
- **The CMFB** has the mirror row (D S S M M M R R M M M D, each unit with its own source
  resistor above it, all bent alike) and the five replica units in one n-well at vdd, with the
  two replica fingers above in their own well on rep_tail. Below come the error pair as one
  island of sixteen units in the order 2 4 4 4 2 (A B A B A) with dummies, the four cascodes,
  the vcmfb diode row, and three rows of 4/4 units (tail, reference, tail) whose reference sits
  on the tails' centroid. The sense strings are eight eight-fold serpentines in the order
  P1 N1 P2 N2 N3 P3 N4 P4, which is common-centroid, with the two bypass capacitors and the
  sense load to their right under one m4 sense strap. Extraction adds 23.7 fF to diode_ref,
  26.5 fF to vcmfb, 39.2 fF to the error pair's source and 117.5 fF to sense, of which about
  60 fF is the extra MIM capacitance described below. The first drawing read pm_cm 57.95 deg
  at ff_hot. diode_ref then carried 39 fF, 8 fF of it to each of diode_sense and vcmfb from
  parallel rails. The diode drains were tied to their own gate pads and the diode_ref strap
  placed nearest the rows.
- **The bias block** has the reference and copy units in one row of 21 abutted nfet fingers
  (D A A B B B B A A A A B B A A B B A A B D, centroids 0.2 of a finger apart) inside a p-tap
  ring, the cascodes in the row above, the pfet units and the vbp diode in one row in an
  n-well at vdd, and XPCAS as four 16/1 fingers in its own well on pdrain. The three
  resistors are serpentines whose extracted lengths are written into the schematic
  (33.99, 459.96 and 369.99 um).

The kit's generators step a bent resistor's extracted length by about 0.2 um as a bar's
length steps on the 0.005 um grid, and a bar on an odd step extracts about 0.17 um long, so
every bent resistor was drawn at a bar length found by extraction. Every resistor body
extracts on vss. Magic's `res_high_po_0p35`, which the generator draws, is in this kit's
model set only a wrapper of the generic `res_high_po` with w = 0.35, so the two read the same
534 kohm at tt for l = 536 um. The schematics now name the drawn flavour anyway.

Magic extracts a capacitance between the two plates of every cap_mim_m3_1 cell, on top of the
device: 41.2 fF for a lone 21.5 um plate and 59.7 fF for a 26 um plate, about the m4-over-m3
overlap rate applied across the top plate. The capm plate lies between those two metals, so
this looks counted twice. It puts about 4.6 % more on each Miller capacitor in every
extracted run, and it is most of the 8 ns by which settling at ss_hot grew when stage 2 was
drawn (148.8 ns with stage 2 from its schematic, 156.7 ns drawn). We leave it in, since it
errs on the slow side.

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
so CI does not run it). The table is from that run (`build/crossings/spec/values.csv`, 2 min
45 s on eight cores), with all four blocks extracted. Every row of the specification that
these benches feed is met at every crossing. The stretch gain of 72 dB, which is only asked at
typical, is missed at seven of them (70.0 dB worst, fs at 1.62 V, 85 C).

| Crossing | Conditions | Gain (dB) | pm_diff (deg) | pm_cm (deg) | Settling (ns) | Held error (%) | Output CM (mV) | Memory (%) |
|---|---|---|---|---|---|---|---|---|
| ff_lv_cold | ff, 1.62 V, -40 C | 72.13 | 78.5 | 62.4 | 112.1 | 0.061 | 0.32 | 1.6e-04 |
| ff_lv_hot | ff, 1.62 V, 85 C | 70.73 | 76.9 | 61.0 | 127.7 | 0.074 | 0.54 | 1.0e-05 |
| ss_hv_cold | ss, 1.98 V, -40 C | 72.85 | 83.3 | 68.6 | 133.1 | 0.046 | 0.16 | 7.7e-06 |
| ss_hv_hot | ss, 1.98 V, 85 C | 72.33 | 80.3 | 67.1 | 152.8 | 0.050 | 1.12 | 1.4e-05 |
| sf_lv_cold | sf, 1.62 V, -40 C | 71.85 | 80.0 | 64.1 | 124.8 | 0.056 | 3.13 | 2.5e-06 |
| sf_lv_hot | sf, 1.62 V, 85 C | 71.29 | 77.8 | 66.3 | 136.9 | 0.063 | 2.78 | 7.1e-06 |
| sf_hv_cold | sf, 1.98 V, -40 C | 72.46 | 81.2 | 65.7 | 116.9 | 0.051 | 0.16 | 6.1e-05 |
| sf_hv_hot | sf, 1.98 V, 85 C | 71.86 | 78.5 | 64.2 | 134.0 | 0.055 | 1.03 | 1.9e-05 |
| fs_lv_cold | fs, 1.62 V, -40 C | 72.30 | 80.5 | 65.6 | 131.0 | 0.056 | 0.40 | 5.0e-06 |
| fs_lv_hot | fs, 1.62 V, 85 C | 69.99 | 78.6 | 64.3 | 149.1 | 0.074 | 0.55 | 2.8e-05 |
| fs_hv_cold | fs, 1.98 V, -40 C | 72.80 | 81.6 | 64.7 | 127.3 | 0.050 | 0.58 | 4.4e-06 |
| fs_hv_hot | fs, 1.98 V, 85 C | 70.56 | 79.3 | 63.4 | 147.1 | 0.063 | 1.77 | 9.3e-06 |
| ss_rc_low | ss, 1.62 V, -40 C, res and cap low | 72.28 | 76.5 | 61.8 | 105.8 | 0.058 | 0.53 | 1.7e-05 |
| ff_rc_high | ff, 1.98 V, 85 C, res and cap high | 71.35 | 81.1 | 67.2 | 161.6 | 0.055 | 1.11 | 1.0e-06 |

The output CM column is `startup.vocm_err_mv`, the held error is `sh.gain_err_pct` and the
memory is `sh.memory_pct`. Against the previous table, taken with only the core drawn, pm_cm
rose from 53.1 to 61.0 deg at its worst crossing (ff_lv_hot) and the worst output CM fell from
4.61 to 3.13 mV (sf_lv_cold), while settling at its worst crossing (ff_rc_high) grew from
154.9 to 161.6 ns with the drawn stage 2. Before the repairs of the reset, the output CM and
the unit copies, the first cut read 10.4 to 17 mV of output CM at four of these crossings (sf
at both ends, fs hot, ss at 1.98 V hot), and `lb_cm` failed at ss, 1.98 V, 85 C, where its
1 kHz sweep start read -45.9 deg.

## Behaviour worth knowing

- **Output common mode.** The CMFB sets the load current, so the output CM sits off `vocm` by
  the mismatch between the loads' nominal current and the tail current, divided by the CM
  loop's transconductance at DC. The tail's current moves with its Vsd, from 53.3 uA at
  ss_cold (253 mV) to 64.4 uA at ff_hot (969 mV), so the loads' nominal current comes from a
  replica of the input branch: vbp units into pair fingers at the core pair's current density,
  with their gates on the `vcmi` pin. The units then see exactly the tail's Vsd and carry a
  fixed fraction of its current at every corner. The replica feeds the reference, nfet units
  under a cascode whose gate is on `vocm`, which puts their drains at the error pair's source,
  and the error pair's tail copies them.

  The first replica was a full copy (30 units and eight fingers, 60 uA), with its gates at two
  thirds of `vocm` from a divider, so the IP silently assumed `vcmi` = 2/3 `vocm`, and the CMFB
  drew 111 uA. A sixth of it (five units, two 16.67/1.5 fingers, 10 uA) fits the 60 uA budget,
  but five vbp units against the tail's thirty put about 2.9 % of current mismatch between
  them, against 1.6 % before. With 11 kohm between the error pair's split sources (needed for
  the CM margin, below), 40 samples of `ol` at ss_cold spread to 7.5 mV rms and only 29 were
  within 10 mV (schematic CMFB, extracted core).

  The cure is more CM loop gain at DC without more at the crossover. The sense node now
  carries a 1.35 pF MIM to vss besides the two 265 fF bypasses. The node follows the output CM
  fully below about 80 kHz, but only through the capacitive divider, about a third, near the
  crossover. The error pair then needs no degeneration: its two tails are one, and the DC loop
  gain doubles while the crossover and the margin stay where they were. The doublet costs
  about 3 deg at the crossover. The mirror's source resistors are 7.9 % shorter than the
  diodes' (39.6 against 43 um), which centres the output CM within 1.7 mV of `vocm` at the
  five corners. In the whole run `ol` puts all 100 samples at ss_cold within 7.9 mV (3.4 mV
  rms), and the 40 samples of `startup` at ss_cold read 0.44 to 7.01 mV (3.55 mV rms), rows
  `vocm_mismatch` and `startup_mismatch`. The CMFB draws 60 uA and the OTA 0.633 mW at tt.

  The replica's size was a trade between these two figures. On the schematic CMFB, with the
  lag and the trim, `ol` over 40 samples at ss_cold read 3.6 mV rms with five units, and with
  ten units (0.652 mW) 38 of 40 within 10 mV before the trim. Without the lag, ten, fifteen
  and thirty units all gave about 5.2 mV rms, because the mirror and the error pair then weigh
  as much as the replica.
- **The CM loop's poles.** The CM loop runs from the outputs through the sense node, the error
  pair, the degenerated diode and the 6:2 mirror to vcmfb, the gate line of the eight L = 4
  load fingers and the four-finger vcmfb diode. The diode_ref node and vcmfb each put a pole
  near 15 MHz at ff_hot (node probes on `lb_cm`, schematic), and together they cost about
  35 deg at the old 5.4 MHz crossover. The crossover is now 3.2 MHz at ff_hot and 2.2 MHz at
  ss_cold, which leaves pm_cm between 59.9 deg (ff_hot) and 68.7 deg (ss_cold) with all four
  blocks extracted. A vcmfb diode of six fingers at 45 uA lost 1.2 deg instead of gaining,
  because its nine mirror units loaded diode_ref more than the diode moved vcmfb's pole.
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
  breaks it at the units' gates (`ota_bias` brings them out on their own pin, `vbp_units`,
  and the top joins it to `vbp`) and loads vbp with its 160 user units. The return ratio is about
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
within 2.3 to 6.9 % at the five corners. The worst is at ff_hot, where the model settles both
steps in 130.2 ns against the transistors' 121.8 ns (rising) and 127.2 ns (falling). Its
fitted gain is that of the open loop, 71.3 dB at ff_hot. These are from the whole run, with all
four blocks extracted. With the first CMFB the worst was 4.1 % (122.2 against 117.4 ns), and
with the first CMFB and the drawn stage 2 it was 3.1 % (`signoff sim` of `sh` and `model` at
ss_hot and ff_hot). So the new CMFB moved the transistors, not the model: at ff_hot they settle
in 121.8 and 127.2 ns with it, against 126.6 and 131.2 ns with the first CMFB, while the model
reads 130.2 and 130.6 ns. A change of the model's gcm to its low-frequency Y reading moves its
settling by less than 0.1 ns, so the model's CM loop speed is not the cause. The model's second
stage is linear and its two steps stay equal, while the transistors' steps differ by 5 ns. We
have not traced that asymmetry further.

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
| pm_cm 51.6 deg at ff_hot (`lb_cm`, core extracted) with the sixth-size replica and 6 kohm between the error pair's sources | the diode_ref and vcmfb poles, each near 15 MHz, cost about 35 deg at the 5.4 MHz crossover | the crossover lowered to 3.2 MHz at ff_hot through the sense lag, not through degeneration: 59.9 deg with all four blocks extracted |
| 29 of 40 samples within 10 mV (`ol` at ss_cold, 7.5 mV rms) once the replica was a sixth and the error pair had 11 kohm between its sources | five vbp units against the tail's thirty, about 2.9 % of current, over a CM transconductance held down for the margin | a 1.35 pF sense load makes a lag, and the error pair lost its degeneration, which doubles the DC loop gain at the same crossover: 100 of 100 within 7.9 mV (`ol`), 40 of 40 within 7.0 mV (`startup`) |
| replica units of 8/2 instead of 4/1, to halve their mismatch, put the output CM 61 to 89 mV off `vocm` at the five corners (`ol`) | an 8/2 unit on the tail's vbp carries another current than the 4/1 units it should copy (another model bin) | units of the tail's own size |
| output CM 1.5 to 3.1 mV below `vocm` at every corner once the error pair lost its degeneration | the mirror's 4.4 % trim had been set with the split, degenerated error pair | mirror source resistors 7.9 % shorter than the diodes' (39.6 against 43 um) |
| a vcmfb diode of six fingers at 45 uA lost 1.2 deg of pm_cm at ff_hot instead of gaining | its nine mirror units loaded diode_ref more than the larger diode moved the vcmfb pole | four fingers kept |
| LVS of stage 2: vdd shorted to outp and outn | with gate contacts on one side only, the generator moves the diffusion off the cell's origin, and the lower source row used the upper row's offset | each device placed by its diffusion centre, read back from its generated cell |
| capm.11 (Magic) and capm.2b (KLayout) at Rz's via stack in stage 2, and capm.11 at the CMFB's output connections and the bias block's via3 | m3 that is not part of a capacitor came within 1.34 um of the MIM | m3 islands kept 1.3 um from the plates, and the CMFB's outputs reach the bottom plates through the generator's m4 bar |
| the kit's 2 x 2 MIM array left the bottom plates of its two columns unjoined, with its contact bar between the columns | the generator's array layout | four single plates with their contact bars outwards, top plates joined in m4 |
| resistor terminals and the bias block's ring read back as empty boxes | in a res_high_po cell Magic's layers are xhrpoly and xpc, not poly and psd | terminals read from xpc |
| snake resistors had no mcon or m1 on their terminals | the generator draws a snake's terminals in li only | an mcon column and m1 added on each terminal |
| bent resistors extracted short or long (20 x 23 um gave 458.31 um, 8 x 67.405 gave 536.69) | Magic takes a fixed amount off each bend, and a bar on an odd 0.005 um step extracts long | bar lengths found by extraction and kept on 0.01 um, the extracted lengths written into the bias schematic |
| LVS of the CMFB: vdd shorted to vocm, vcmi, vcmfb and vbp | gate-bar shapes stored as x0 y0 y1 x1, so the straps painted huge m2 | shapes stored as x0 y0 x1 y1 |
| LVS of the CMFB counted 10 resistors against 11, and sense lacked its string ends | no via2 between the sense link and its strap | the via2 added |
| met1.2 (Magic) at every row-end dummy of the CMFB | the dummy-gate hook ran 0.1 um above the gate pad, and two vias came 0.085 um apart on the mirror row | the hook drawn over the pad and bridged in m1 |
| rpm.1a and rpm.2 (KLayout), 14 of each, between the CMFB's sense strings | each serpentine cell writes its own resistor implant, which left 0.08 um slots | the eight strings flattened into one cell |
| the five replica units could not share diffusions with both end dummies | an odd run of units ends on rep_tail, so an abutted dummy would be kept by LVS | the replica row drawn as a dummy, five units and a dummy standing apart |
| port labels of the bias block moved onto via2 | the labels fell on vias at the tracks' ends | labels between the first two vias |
| a probe of the bias script failed with "wrong # args" | a helper proc named `scan` replaced Tcl's own `scan`, as `snap` once replaced Magic's | helper renamed |
| settling at ss_hot 156.7 ns with stage 2 drawn, against 148.8 ns from its schematic (`sh`) | the extracted Miller capacitors read about 4.6 % high, mostly Magic's plate-to-plate capacitance on each MIM cell (see Layout) | none: the error is on the slow side, and the row holds 143 ns of margin |
