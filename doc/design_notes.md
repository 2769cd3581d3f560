# Design notes

These notes explain the first cut of abate-skew: why the pair is what it is, where the
levels sit, and what went wrong on the way. Unless a figure names another run, it is from the
schematic in the whole run `signoff run signoff/ota.toml`.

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
0.6 V the top plates stay above 149 mV at every corner (row `top_plate_floor`).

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
| CMFB error pair | 10 uA | 13 | 336 mV | nfet_01v8_lvt 4/1 |
| CMFB tail, vbn units | 10 uA a side | 21 | 161 mV | nfet_01v8 4/1 |

Currents and gm/Id are at tt; margins (Vds - Vdsat) are from the `ol` bench at ss_cold.

## Behaviour worth knowing

- **Output common mode.** The CMFB sets the load current, so the output CM sits off `vocm` by
  the mismatch between the loads' nominal current and half the tail current, divided by the
  CM transconductance (about 150 uS, from the CM crossover of 4.9 MHz at tt). The tail's current moves with its Vsd, from 54.6 uA
  at ss_cold to 63.3 uA at ff_hot (`ol`, `tail_ua`), so the error reaches 9.0 mV at ss_cold and 8.7 mV at ff_hot
  against the 10 mV limit of the `startup` row.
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
- **The common-mode loop through the sampling capacitors.** In hold the input common mode
  follows the output common mode through the capacitors, and the tail's output conductance
  turns that into first-stage current. This path is regenerative. At tt it has a loop gain
  above one on its own, far below that of the CMFB. The `lb_cm` bench therefore breaks the CM
  loop at o1, where both paths pass, and not at vcmfb (see the design review).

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
