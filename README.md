# abate-skew

abate-skew is a fully differential two-stage Miller OTA with resistive common-mode feedback on
SKY130. It drives the flip-around sample-and-hold of the 10-bit housekeeping SAR ADC: 1 pF
sampling capacitors and 2 pF of load a side, a 0.8 V differential step settled to 0.05 % within
300 ns, from 1.62 to 1.98 V and -40 to 85 C.

```
   ibias 10 uA                               vocm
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
row with a dummy at each end (`cells/ota_core.spice`). Its input common mode is the top-plate
reset level of the S/H, `vcmi` = 0.6 V. The second stage is an nfet_01v8_lvt common-source
stage a side with a pfet_01v8_lvt source load, compensated by cap_mim_m3_1 Miller capacitors in
series with res_high_po nulling resistors. The CMFB senses the output common mode through
2 Mohm res_high_po resistors bypassed by MIM capacitors and drives the gate line of the whole
first-stage NMOS load. Its reference current comes from a replica of the input branch (vbp
units into pair fingers whose gates sit at two thirds of `vocm`), so that the loads' nominal
current follows the tail's at every corner. `vocm` therefore sinks about 1 uA, and the
replica assumes `vcmi` = 2/3 `vocm` as in the S/H.

| Block | File | Ports |
|---|---|---|
| `ota_bias` | `cells/ota_bias.spice` | vdd vss ibias vbn vbp |
| `ota_core` | `cells/ota_core.spice` | vdd vss inp inn o1p o1n vbp vcmfb |
| `ota_stage2` | `cells/ota_stage2.spice` | vdd vss o1p o1n outp outn vbp rst |
| `ota_cmfb` | `cells/ota_cmfb.spice` | vdd vss outp outn vocm vcmfb vbp |
| `ota` (top) | `cells/ota.spice` | vdd vss ibias vocm inp inn outp outn rst |

The `rst` input closes an nfet_01v8_lvt switch between o1p and o1n. It is asserted in the
reset phase (phi1) and must be released with phi1, after the top-plate switches (phi1e) have
opened. Outside the S/H it is held low.

## Results

All figures are from the schematic (the four blocks as transistors with estimated wire loads,
in the S/H of kit switches and capacitors), made by `signoff run signoff/ota.toml`. Each is the
worst over the five corners (tt; ss at 1.62 V and ff at 1.98 V, each at -40 and 85 C) unless a
corner is named. The core's layout is drawn and signed off on its own (`signoff/ota_core.toml`,
see the design notes), but `signoff/ota.toml` still simulates its schematic.

| Row | Limit | Result | Bench |
|---|---|---|---|
| Open-loop DC gain | >= 66 dB | 71.3 dB (ff_hot) | `ol` |
| Gain at typical (stretch) | >= 72 dB | 72.2 dB | `ol` |
| Differential-loop phase margin | >= 55 deg | 77.1 deg (ff_hot) | `lb_dm` |
| CM-loop phase margin | >= 50 deg | 50.7 deg (ff_hot); ss_hot not measured, see below | `lb_cm` |
| Settling to 0.05 % | <= 300 ns | 149 ns (ss_hot) | `sh` |
| Held output against 0.8 V | <= 0.5 % | 0.050 % (ff_hot), 0.042 % at tt | `sh` |
| Offset sigma, 100 samples at ss_cold | <= 2 mV | 1.22 mV | `ol` |
| Samples of the first 40 with 66 dB and 6 mV | >= 38 | 40 | `ol` |
| Output CM 10 us after power-up in hold | <= 10 mV | 2.18 mV (ss_cold) | `startup` |
| Power at typical | <= 1 mW | 0.697 mW | `startup` |
| Input noise at 100 kHz (stretch), estimated from .noise | <= 40 nV/rtHz | 26.0 nV/rtHz (ff_hot) | `noise` |
| Offset shift under a 0.5 mV/um gradient | <= 0.25 mV | not built yet | `grad` |
| Model against transistors on settling | <= 15 % | not built yet | `model` |

The project adds rows of its own: `vcmi` at least 100 mV inside the pair's input window
(182 mV at ss_cold, `icmr`), S/H switch resistance at most 2 kohm (1.56 kohm at ss_cold,
`ron`), half-scale gain error within 0.05 % of full scale (0.0013 %, `sh`) the top plates at
least 50 mV above ground (149 mV at ss_cold, `sh`), the memory of the previous sample within
the 0.05 % settling band (`sh`, row `memory`), and at least 38 of 40 mismatch samples at
ss_cold with the output CM within 10 mV of `vocm` (`ol`, row `vocm_mismatch`, 40 of 40),
and at least 45 deg of phase margin in the vbp bias loop (`lb_vbp`, row `pm_vbp`, 104.4 deg
at ff_hot).

`lb_cm` fails to measure at ss_hot: the CM return ratio's dominant pole sits near 1 kHz, where
the sweep starts, and its phase there is -45.4 deg, outside the +-45 deg that
`tools/loopgain.py` accepts. A copy of that run swept from 10 Hz reads -2.5 deg at 10 Hz and
62.0 deg of margin at 3.46 MHz. The sweep start is being moved. `signoff/pending` lists what is not built yet.

## Use

```
make sim      # the main job: the S/H at typical
make check    # the tests and a whole signoff run on each configuration, as CI runs them
make layout   # the drawn core, build/layout/ota_core.gds and a flat build/layout/ota_core.ext
make layout-png   # doc/ota_core_layout.png from that GDS
```

Both install the Python packages they use first (`tools/install_deps.sh`). `make icmr` and
`make ron` print the input windows of the three pair types at ss_cold and the switch
resistance at ss_cold and ss_hot.

## Tools

- `signoff`, the project's sign-off command, on the machine image. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
  is on `signoff/pending`.
- ngspice 45 and the SKY130 kit (`sky130A` under `$PDK_ROOT`, with `sky130_fd_pr` and
  `sky130_fd_sc_hd`).
- Magic and KLayout (with its Python module in `/opt/eda/bin/python3`, for the layout picture).
- Python 3 with numpy and pytest, and GNU make.

The design is described in `doc/design_notes.md` and its review in `doc/design_review.rst`.
