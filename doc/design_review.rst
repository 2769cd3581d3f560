Design review
=============

The plan was read by reviewers who had no part in it and worked concrete cases through it by
hand: headroom, range, stability and start-up at the worst corner. Rows 1 to 9 come from the
first reading, rows 10 to 12 from a second one, and row 13 was found while the first cut was
simulated. Rows 14 to 22 come from the review of the built first cut (its netlists, the whole
run's waveforms, runs at the crossings and 40 mismatch samples of ``startup``) and of the plan
for the drawn core. Rows 23 to 30 come from the review of the drawn core and of the plans for
the other blocks and the chopped mode, and rows 31 to 41 from the review of all four drawn
blocks and of the plan for operating ranges. Rows 42 to 47 are the findings on the chopped
mode from the review of the drawn core (the third review's other finding on it, the bias
block's start-up row, is row 30). Each row is kept as the failing case, the fix,
and the run or test that covers it. "Whole run" means ``signoff run signoff/ota.toml``, which
runs every bench at all five corners. Rows 1 to 13 were first covered on the schematic. The
figures of rows 1 to 22 are from the whole run in which they were closed, with the drawn core
extracted and the other blocks from their schematics. Those of rows 23 to 30 are from the
whole run with all four blocks extracted as they were then, and those of rows 31 to 41 from
the whole runs of ``signoff/ota.toml`` and ``signoff/ota_skew.toml`` before the chopper was
added, and those of rows 38 and 42 to 47 from the whole runs with the chopper, whose figures
for every row are in the README. Where a later row changed a fix, the
earlier row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold, 1.62 V, regular-Vt switches passing 0.9 to 1.0 V are off on both sides
       (Vtn + \|Vtp\| above vdd). Without reset, the -0.8 V sample after a +0.8 V one holds near
       the old value.
     - serious
     - Transmission gates of nfet_01v8_lvt 8/0.15 and pfet_01v8_lvt 16/0.35, sized from the
       ``ron`` sweep (1.56 kohm worst at ss_cold).
     - ``ron`` at every corner (row ``switch_ron``, at most 2 kohm) and ``make ron``; ``sh`` at
       every corner with -0.8 V right after +0.8 V (rows ``main`` and ``settle``).
   * - 2
     - \|Vtp\| of the regular pfet is 1.16 V at ss_cold, which closes an nfet pair's window and
       leaves the CMFB no working point.
     - serious
     - A pfet_01v8_lvt pair with ``vcmi`` = 0.6 V (0.52 V since row 31); pfet_01v8_lvt diodes
       in the error amplifier, whose reference side is mirrored into the NMOS diode that sets
       vcmfb.
     - ``icmr`` (three pair types at every corner, row ``input_window``) and ``make icmr``;
       ``ol`` prints the saturation margins of pair, tail, loads, second stage and error pair.
   * - 3
     - With the whole load mirrored from the error amplifier, the CM loop crosses over above the
       differential loop, next to the vcmfb pole, and its margin is 20 to 38 deg.
     - serious
     - The error pair's transconductance is lowered by about 3 kohm of degeneration between its
       split tails, giving a CM crossover of 3.8 to 6.7 MHz against about 9 to 10 MHz
       differential. Row 24 replaced the degeneration by a lag on the sense node.
     - ``lb_cm`` at every corner (row ``pm_cm``): 52.1 deg worst, at ff_hot.
   * - 4
     - Loads tied to the CMFB diode run at gm/Id near 10, so gm3/gm1 near 1.5 and the offset
       sigma near 2.5 mV.
     - serious
     - The loads set their own density (7.5/4 fingers, gm/Id about 11 against the pair's 12);
       the vcmfb diode is two fingers of the same device. The whole load is on vcmfb (row 10).
     - ``ol`` with 100 samples at ss_cold (rows ``offset_sigma``, 1.21 mV, and ``yield_40``,
       40 of 40).
   * - 5
     - The input window, the gm budget and the slew allowance contradict each other.
     - serious
     - One budget from the pair's overdrive, with Cc = 3.75 pF, Rz of about 850 ohm and p2
       counted with the second stage's gate on o1.
     - ``icmr``; ``sh`` at ss_hot (183 ns); ``lb_dm`` at every corner.
   * - 6
     - The loop-break benches leave the floating top plates without a DC path, so the tail
       drops out of saturation and the margins read high.
     - moderate
     - A bench-only DC path from each top plate to ``vcmi``: 10 Gohm, since leakage at ff_hot
       held the plates 0.38 V low against 1 Tohm; gmin lowered to 1e-15 S.
     - ``lb_dm`` and ``lb_cm`` print ``vin_cm_mv`` (590 to 600 mV) and the tail's margin.
   * - 7
     - A wrapped phase passes a Miller capacitor tied to the other output: the true margin is
       about -27 deg, but 180 deg + ``vp()`` reads 333 deg.
     - moderate
     - ``tools/loopgain.py`` unwraps the phase from the lowest frequency, keeps its sign, and
       fails a return ratio whose low-frequency phase is not near 0 deg or whose gain there is
       not above one.
     - ``tests/test_loopgain.py``: the known-answer deck ``tests/cases/pm_known.sp`` at +60.3
       and -27.1 deg through ngspice, synthetic return ratios, a positive-feedback loop and
       garbled files. The planted fault on ``lb_dm`` is not built yet (pending).
   * - 8
     - An nfet pair misses the 40 nV/rtHz stretch row on flicker noise.
     - moderate
     - The pfet pair, 150 um2 a side.
     - ``noise`` at every corner (20.5 to 26.0 nV/rtHz, estimated from .noise);
       ``tests/test_kit_noise.py`` shows a kit nfet, a kit pfet_01v8_lvt and a res_high_po
       making thermal and flicker noise in .noise.
   * - 9
     - The sensing-resistor fault (20k for 2meg) cannot move a model figure, because both
       settling times are read against their own final values.
     - moderate
     - A second fault entry that runs the ``model`` bench and fails on its fitted gain.
     - ``fault_rcm_20k_gain`` fails ``gain`` and ``fault_rcm_20k_model`` fails ``model_gain``,
       both with 63.1 dB at ff_hot, while ``model`` stays under 15 % (12.3 % at ff_hot,
       ``signoff sim`` of the patched copy).
   * - 10
     - Powered up in hold with discharged capacitors at ss_cold, the outputs rise and lift the
       top plates until the pair turns off; loads with a fixed part on vbn then hold o1 low and
       the outputs latch at vdd, and 200 ns of reset cannot free them.
     - serious
     - The whole first-stage load is on vcmfb, so with the outputs high the CMFB turns the loads
       off and the full pair current pulls o1 up in the next reset phase. The lvt pair also
       keeps working with its gates lifted to about 0.7 V.
     - ``startup`` at every corner: supply, bias and references ramp from zero with the clocks
       running from phi2, zero input and discharged capacitors (row ``startup``, 2.18 mV
       worst).
   * - 11
     - With ``vcmi`` near ground the top plates swing about 0.27 V below ground in hold, and the
       off nfet switch to ``vcmi`` drains signal charge, an error that grows with amplitude.
     - serious
     - The lvt pair with ``vcmi`` = 0.6 V (0.52 V since row 31).
     - ``sh`` at every corner: row ``top_plate_floor`` (at least 50 mV; 226 mV at ss_cold) and
       row ``linearity`` (half against full scale after the same previous sample, at most
       0.05 %; 0.0042 % worst).
   * - 12
     - The load overdrive that the offset budget needs on vbn leaves the bias copies and the
       CMFB tail no headroom at 1.62 V, ss_cold, with regular pfet diodes.
     - serious
     - vbn units at 1 uA in 4/1 (Vdsat about 60 mV) in a low-voltage cascode mirror; vbp from
       pfet_01v8_lvt units with their drains held near vdd - 0.5 V; the tail and the stage-2
       loads are pfet_01v8_lvt.
     - ``ol`` margins at every corner (CMFB tail 222 mV of margin and the tail's Vsd 253 mV at ss_cold); the bias block's
       own bench (units within 2 % at every corner).
   * - 13
     - Broken at vcmfb, the CM return ratio starts at 180 deg at tt: in hold the input common
       mode follows the output through the capacitors and the tail's output conductance closes
       a regenerative loop of gain above one, so the vcmfb return ratio has an open-loop
       right-half-plane pole and its margin cannot be read as usual.
     - moderate
     - ``lb_cm`` breaks the CM loop at o1, in common mode, where the CMFB path and the path
       through the capacitors both pass; its return ratio starts near 0 deg at every corner.
     - ``lb_cm`` at every corner (row ``pm_cm``); the low-frequency phase check of
       ``tools/loopgain.py``.
   * - 14
     - At tt the output short in phi1 throws o1p - o1n to -583 mV through Cc, and it is still
       -304 mV at the end of the 200 ns phase. The output runs 0.30 V the wrong way at the start
       of hold and the held value remembers the previous sample by 0.072 %.
     - serious
     - An o1 equaliser (nfet_01v8_lvt 2/0.15) in ``ota_stage2`` on a new input ``rst``, driven
       from phi1 so that it opens after phi1e. Every bench drives ``rst``; outside the S/H it is
       held low.
     - ``sh`` at every corner: row ``memory`` (at most 0.05 %; 2.3e-6 % worst) and the figure
       ``o1_reset_mv``, the o1 difference at the end of each phi1 (305 mV before the fix).
   * - 15
     - The output CM has no margin: ``startup`` reads 8.96 mV of 10 at ss_cold, 10.4 to 17 mV at
       four crossings, and 0.1 to 26 mV over 40 mismatch samples at ss_cold. The loads' nominal
       current came from vbn while the tail's moves with its Vsd.
     - serious
     - The CMFB's reference comes from a replica of the input branch on vbp (30 vbp units into
       eight pair fingers held at 2/3 of ``vocm``), so it follows the tail at every corner. The
       error pair is eight 4/1 units a side, and the reference diodes and the mirror are
       degenerated by 0.2 V. No error-amplifier gain was added. Row 25 made the replica a sixth
       of the branch with its gates on a ``vcmi`` pin.
     - ``startup`` at every corner (2.18 mV worst, ss_cold); row ``vocm_mismatch`` from ``ol``
       (39 of the first 40 samples at ss_cold within 10 mV); the crossings table in the design
       notes.
   * - 16
     - The CM loop's second pole is on vcmfb, about 1.7 pF of L = 4 load gates against the
       diode. More error gm would leave about 40 deg. With the extracted core and the replica
       CMFB, pm_cm read 49.0 deg at ff_hot.
     - serious
     - The CM crossover is kept (4.65 MHz at tt). The vcmfb diode is four load fingers at 30 uA
       with a six-unit mirror, so the loop gain is unchanged and the vcmfb pole moves up.
     - ``lb_cm`` at every corner on the extracted core (row ``pm_cm``, 52.1 deg worst, ff_hot)
       and at the crossings.
   * - 17
     - The vbp bias loop in ``ota_bias`` (units, PMOS cascode, level shift) was mended once by a
       bypass capacitor but had no bench.
     - moderate
     - ``ota_bias`` wraps ``ota_bias_loop``, which brings the units' gates out on a pin of their
       own, so a bench can break the loop at vbp. The product block is unchanged electrically.
     - ``lb_vbp`` at every corner with the 160 user units on vbp (row ``pm_vbp``, at least
       45 deg; 104.4 deg worst).
   * - 18
     - ``lb_cm`` started its sweep at 1 kHz, at the CM loop's own Miller pole. The phase there
       was -42 deg at tt and -45.4 deg at ss_hot with the replica CMFB, and the +-45 deg check
       of ``tools/loopgain.py`` failed the bench.
     - serious
     - Both loop-break benches sweep from 1 Hz, and an inductor from each top plate to
       ``vcmi`` holds the plates there at DC whatever the leakage, and is open above 0.1 Hz.
       ``tools/loopgain.py`` also takes the DC phase from a one-pole fit to the first two points
       and fails a right-half-plane pole.
     - ``lb_cm`` and ``lb_dm`` at every corner and crossing; ``tests/test_loopgain.py``: a loop
       whose phase at the sweep's start is -60 deg from a dominant pole passes with its known
       margin, its sign-turned twin fails, and so does a loop with a right-half-plane pole.
   * - 19
     - The tail was one 30-finger instance. The kit scales the corner threshold shift by total
       width, so the extracted tail with separate gates would move from the schematic's current
       and ``startup`` would read about 11 to 12.4 mV.
     - serious
     - Every copy of a unit is written as repeated units: the tail's 30, the stage-2 sources' 50
       a side, the CMFB's diodes and mirror, and the bias cascodes.
     - ``ol`` (``tail_ua``, 53.3 to 64.4 uA) and ``startup`` at every corner, on the extracted
       core.
   * - 20
     - Abutted single fingers put every A-B boundary on the tail, so the end drains and the
       dummies' diffusions of the pair and load rows are on o1p. A planted D A A B B A A B B D
       puts them back on the tail and fails LVS instead of the gradient row.
     - moderate
     - The schematic writes the dummies as drawn (off, both diffusions on o1p). The layout
       fault is D A B B B B A A A D, which keeps every finger's nets.
     - ``signoff run signoff/ota_core.toml`` (DRC clean, LVS match); the planted
       ``fault_finger_order`` fails ``gradient`` with 1.79 mV against 0.02 mV for ABBA.
   * - 21
     - An ideal-input model settles about 37 % faster than the transistors at ss_hot, because
       Cs = 1 pF sees about 0.75 pF of pair Cgs (beta about 0.57, not 0.99).
     - serious
     - The model takes an input capacitance on each side from the core's operating point.
     - ``model`` at every corner: 1.9 to 4.1 % (row ``model``), with cin 0.47 to 0.59 pF a side
       from the Y parameters at the open loop's operating point.
   * - 22
     - ``model.gain_db`` has no row, so the second entry of the sensing-resistor fault would have
       nothing to fail.
     - moderate
     - A row of the project's own, ``model_gain``, at least 66 dB.
     - ``model`` at every corner (row ``model_gain``, 71.3 dB worst at ff_hot); the fault's
       second entry fails it.
   * - 23
     - pm_cm has 2.1 deg of margin with only the core drawn: 52.1 deg at ff_hot (53.1 deg at ff,
       1.62 V, 85 C). The CMFB and stage 2, which hold most of the CM loop, were schematic.
     - serious
     - At least 55 deg at every corner with all four blocks extracted, reached through row 24.
       ``ota_cmfb`` is drawn with its inner nodes short: diode_ref 23.7 fF, vcmfb 26.5 fF.
     - ``lb_cm`` at every corner (row ``pm_cm``, 59.9 deg worst at ff_hot, all four blocks
       extracted); ``signoff run signoff/ota_cmfb.toml`` (row ``pm_cm_cmfb``, 61.2 deg worst);
       the crossings.
   * - 24
     - The output CM spreads under mismatch: 40 samples of ``startup`` at ss_cold read 0.24 to
       14.7 mV (sigma 3.3 mV), 2 of 40 over 10 mV. A sixth-size replica (row 25) made it worse:
       29 of 40 samples of ``ol`` within 10 mV, 7.5 mV rms.
     - moderate
     - A 1.35 pF MIM from the sense node to vss makes the sense network a lag, so the error pair
       needs no degeneration and the CM loop's DC gain doubles at the same crossover. The
       mirror's source resistors are trimmed to centre the output CM. Row 31 halved the load
       to 0.68 pF and retrimmed the mirror.
     - Row ``startup_mismatch`` (at least 39 of the first 40 ``startup`` samples at ss_cold
       within 10 mV): 40 of 40, 7.01 mV worst. Row ``vocm_mismatch``: 40 of 40 from ``ol``.
   * - 25
     - The CMFB draws 111 of the 402 uA, and its replica's gates sit at 2/3 of ``vocm`` from a
       divider: the IP assumes ``vcmi`` = 2/3 ``vocm``, so a ``vcmi`` of 0.5 V with ``vocm`` at
       0.9 V puts the replica at the wrong Vsd.
     - moderate
     - The replica is a sixth of the input branch (five vbp units, two 16.67/1.5 fingers at the
       pair's density) with its gates on a new ``vcmi`` pin of ``ota_cmfb``, ``ota_split``,
       ``ota`` and the model. The CMFB draws 60 uA.
     - ``startup`` at tt (row ``power``, 0.633 mW against 0.724 mW); rows ``vocm_mismatch``
       and ``startup_mismatch``.
   * - 26
     - Stage 2 takes half the power for a second pole about 5.5 times the crossover (93 pJ of
       power times settling against about 20 pJ for a single-stage peer).
     - moderate
     - Not taken here: the energy work comes after the chopped mode.
     - None yet.
   * - 27
     - Magic draws res_high_po in its fixed-width flavours, whose model was said to read 14 %
       above the generic one, so a drawn CMFB or Rz would simulate another resistor than its
       schematic.
     - serious
     - Every res_high_po in the schematics is written in the flavour that is drawn
       (``_0p35``, ``_1p41``). In this kit's model set the flavour is a wrapper of the generic
       model with the same w, and both read 534 kohm at tt for l = 536 um, so no size changed.
       Bent resistors are drawn at bar lengths found by extraction (536.03 um for 536 um).
     - ``signoff run`` of ``ota_cmfb.toml``, ``ota_stage2.toml`` and ``ota_bias.toml`` (LVS
       within 1 %); ``gain`` and ``pm_diff`` in the whole run.
   * - 28
     - ``sh`` found the end of phi1 by fixed indices into its linearised grid, so a new time
       step or clock period would measure ``o1_reset_mv`` at the wrong instant and still print a
       figure.
     - moderate
     - The instants are the ten falls of phi1e, measured on the clock itself, 1 ns before each.
       A fall that is not found fails its measure, and each must come after the one before.
     - ``sh`` at every corner (``phi1e_opens`` runs from 199 ns to 5.64 us at tt).
   * - 29
     - ``Cw_vbn`` (30 fF) in ``ota_split`` stood for a wire that no longer leaves ``ota_bias``.
     - minor
     - Removed. ``vbn`` is no longer a port of ``ota_bias``, whose ports are now vdd, vss,
       ibias, vbp and ``vbp_units``.
     - Whole run.
   * - 30
     - A start-up row does not judge the drawn bias block: extraction adds only capacitance,
       which moves no DC current, and ``startup`` is a ratio figure.
     - moderate
     - The bias block's own configuration holds the vbp loop's margin, ``pm_vbp_bias``, whose
       loop lies wholly in ``ota_bias``. The block itself takes the loop-break pin
       ``vbp_units``, so that the bench instantiates the drawn cell.
     - ``signoff run signoff/ota_bias.toml`` (103.5 deg worst at ff_hot, extracted).
   * - 31
     - The CM loop breaks when a reference or the bias moves, at sf, 1.62 V, -40 C: ibias 12 uA
       gives pm_cm 26 deg and the output CM 11 mV off, ``vcmi`` + 100 mV 18 deg, ``vcmi`` + 150
       mV -59 deg (the S/H settles in 398 ns with 0.97 % error). The tail has 204 mV of Vsd and
       the CMFB's currents follow the starving replica.
     - serious
     - Datasheet ranges for ``vcmi`` (0.52 V +- 50 mV), ``vocm`` (0.9 V +- 50 mV), the input
       signal's CM (within 50 mV of ``vocm``) and ibias (10 uA +- 20 %). The CMFB's reference
       side gets half its degeneration back as Vds, the pair's bodies move to vdd, the sense
       lag is halved and ``vcmi`` moves to 0.52 V (design notes, operating ranges).
     - Range rows in ``signoff/ota.toml`` and ``signoff/ota_skew.toml``: ``pm_cm_range`` 55.9
       deg at its worst at the five corners (ff_hot), 63.1 deg at sf_cold and 60.1 deg at
       fs_hot_lowv, all four blocks extracted; ``tail_headroom_range``.
   * - 32
     - Low ``vcmi`` is bounded by gain at fs, 1.62 V, 85 C: ``vcmi`` 0.45 V gives 64.2 dB at
       ibias 8 uA and 63.0 dB at 12 uA, because the pair's drains sit near o1.
     - moderate
     - The pair's bodies on vdd raise its Vsg where the tail has Vsd to spare, which keeps the
       pair saturated at a low CM. Gain is judged at the pair's lowest hold-phase CM.
     - ``gain_range`` in both configurations: 71.2 dB at its worst at the five corners (ss_hot)
       and 68.9 dB at fs_hot_lowv, with the pair at 0.4025 V.
   * - 33
     - CI stops on a distribution Python: ``python3`` is externally managed (PEP 668), so ``pip
       install`` is refused and ``.ci/run`` fails at once.
     - moderate
     - ``tools/install_deps.sh`` makes a virtual environment under ``build/venv`` (installing
       the distribution's venv package with apt where it is missing), and the Makefile puts it
       first on PATH for the tests and signoff's post and command steps.
     - ``.ci/run`` from a clean clone with an empty HOME and PATH
       ``/usr/local/bin:/usr/bin:/bin``.
   * - 34
     - Range rows at the five locked corners miss the worst case: sf and fs move
       pfet_01v8_lvt's threshold by about 0.15 V against 0.09 V for ss and ff, so ss_cold at
       ``vcmi`` + 150 mV (26 deg) is milder than sf_cold at + 100 mV (18 deg), and the lowest
       gain is at fs_hot_lowv.
     - serious
     - A configuration of the project's own, ``signoff/ota_skew.toml``, with corners sf_cold
       and fs_hot_lowv and the same range rows and drawn blocks.
     - ``signoff run signoff/ota_skew.toml`` in CI: SIGNOFF OPEN, every row met but the two
       output CM rows at sf_cold (row 36).
   * - 35
     - In hold the pair's CM is not ``vcmi``: the top plates hold about vcmi + k (vocm -
       vin_cm), so ``vocm`` + 50 mV with the input CM 50 mV low and ``vcmi`` + 50 mV puts the
       pair about 95 mV high, while ``lb_cm`` and ``ol`` pinned the inputs at ``vcmi``.
     - serious
     - ``sh`` prints khold, measured on the top plates inside the holds; ``ol`` and ``lb_cm``
       hold the pair at vcmi - khold dvin with khold 1.05 upwards and 1.35 downwards, which
       covers every khold that ``sh`` read (0.92 to 1.02 upwards and 1.17 to 1.29 downwards at
       the seven corners).
     - Range rows on ``ol``, ``lb_cm`` and ``sh``.
   * - 36
     - Range ends and mismatch share one 10 mV output-CM budget: ``vocm`` + 50 mV at sf_cold
       gave 8.5 mV systematic, and with 3.4 to 3.6 mV rms of mismatch about a third of parts
       leave 10 mV.
     - serious
     - Output CM within 4 mV at every range end on nominal devices, from ``ol`` and
       ``startup``.
     - ``vocm_range`` and ``vocm_range_startup``: met at the five corners (3.84 and 3.91 mV at
       ss_cold) after the mirror was trimmed to 7.1 %, and missed at sf_cold (6.28 and 6.01
       mV). Three attempts are recorded in the design notes, and the two rows at sf_cold stand
       in ``signoff/pending``.
   * - 37
     - A share of the CMFB's bias from vbp would trade margin for CM error: a share f that does
       not follow a tail short by delta moves the output CM by about f delta 100 mV.
     - moderate
     - Not taken: every CMFB current still follows the replica. The tail is kept out of the
       short instead (rows 31 and 39), and the vcmfb pole and the crossover stay up with it.
     - ``vocm_range``, ``pm_cm_range``.
   * - 38
     - The planned input chopper is sized at ``vcmi``, but passes the top plates' excursion
       (about 0.9 to 1.07 V in hold).
     - serious
     - Each input switch is a transmission gate of nfet_01v8_lvt 12/0.15 and pfet_01v8_lvt
       32/0.35, sized over the top plates' whole excursion (136 to 983 mV in ``sh`` with the
       chopper), since at ss_cold the nfet is nearly off above 0.8 V and the pfet barely on
       below 0.9 V. The o1 switches are nfet_01v8_lvt 28/0.15, because o1 stays between 0.40
       and 0.66 V.
     - ``ron_chop`` at every corner, rows ``chop_ron_in`` (at most 1 kohm from 0 to 1.2 V:
       0.90 kohm at ss_cold) and ``chop_ron_o1`` (at most 200 ohm from 0.3 to 0.75 V: 184 ohm
       at ss_hot); ``sh_chop`` at every corner, row ``settle_chopped`` (154.2 ns at ss_hot).
   * - 39
     - pm_cm at least 55 deg at the nominal guards nothing: sf_cold had 61 deg at nominal and
       26 deg at ibias + 20 %.
     - minor
     - A headroom row on the tail's Vsd at every range end, with its limit set 15 mV above the
       CM loop's cliff (pm_cm reaches 50 deg near 85 mV at sf_cold with ibias + 20 %).
     - ``tail_headroom_range`` on ``ol``, at least 100 mV: 143.5 mV at its worst (sf_cold),
       182.9 mV at the five corners.
   * - 40
     - The range rows left out linearity: at ``vocm`` + 50 mV the + 0.4 V peak at 1.35 V leaves
       270 mV for stage 2's source units at 1.62 V.
     - minor
     - ``main``, ``linearity``, ``memory`` and ``top_plate_floor`` judged over the same ``sh``
       runs as ``settle_range``.
     - ``settle_range``, ``main_range``, ``linearity_range``, ``memory_range``,
       ``top_plate_floor_range``: 171 ns (ss_hot), 0.087 % (fs_hot_lowv), 0.018 %
       (fs_hot_lowv), 1.8e-3 % (ss_cold) and 108 mV (ss_hot) at their worst of the seven
       corners.
   * - 41
     - The third review's resistor-flavour figure was wrong: each ``res_high_po_0pNN`` wraps
       the generic model with its w, so the two read alike (534 kohm at tt).
     - minor
     - The kit notes are corrected. The flavour is still written as drawn.
     - None needed.
   * - 42
     - Forty transient mismatch samples of the chopped S/H would break CI's time: about 1000
       standard-cell transistors beside the 406 of ``sh`` with a 50 MHz clock make a run of 6
       to 9 minutes, and 45 runs on eight cores take 34 to 51 minutes.
     - serious
     - ``sh_chop`` runs at the five corners only, with five samples in 3 us. The residual
       offset comes from ``ol_chop``, the open loop's operating point with ``chop`` low and
       then high in one run, so that both states see the same mismatch draw.
     - Row ``residual_offset`` (at most 0.1 mV, sigma of 40 samples at ss_cold): 8.2 uV.
       ``sh_chop`` takes about 5 minutes a run, and the whole run's rows 924 s.
   * - 43
     - An asynchronous reset moves the chopper in hold: in alternate mode with ``chop`` high,
       ``rst_n`` falling 100 ns into phi2 swaps both choppers with the loop closed, and a
       sample with 6 mV of offset moves by 18.5 mV.
     - moderate
     - ``rst_n`` is a power-up reset or an abort, and the datasheet says that the ADC
       discards the sample held across it. Its release passes a two-flop synchroniser, and
       after it ``chop`` waits for a whole phi1. A mode change is taken only where ``sample``
       rises, so it waits for the next phi1.
     - ``logic`` (Icarus), which asserts resets in hold and in phi1, sweeps their release over
       eight clk slots and changes the mode in and after the slot where ``sample`` rises:
       0 failures in 77319 checks, 0 unknowns.
   * - 44
     - ``sample`` is not synchronous to clk in a chopped bench at the S/H's 604 ns period:
       against a 20 ns clk its edge walks by 4 ns a period and lands on a clk edge, inside
       the flops' setup window, at 3020 ns.
     - moderate
     - ``sh_chop`` has its own clocks, a 600 ns period at a 20 ns clk, with every phase edge
       10 ns after a clk rising edge. The SDC launches ``sample`` from clk's falling edge with
       an input delay of 2 ns at most.
     - ``sh_chop`` at every corner (the chop level read at every hold is 0, 0, 1, 0, 1, as
       the controller's sequence gives); the flow's setup slack on ``sample``, 0.88 ns at the
       slow corner.
   * - 45
     - A flicker record through the model cannot show chopping: devices and OSDI models are
       silent in transient, so a deck's noise source sits at the inputs, ahead of the chopper,
       and pair averaging keeps all of its 1/f noise.
     - moderate
     - The record's deck multiplies its seeded flicker source by the chop sign, as the first
       stage's own noise would be, and runs the controller itself in Icarus through d_cosim.
     - ``make chop-record`` (outside CI): 5.38 uV rms in the band unchopped and 0.63 uV
       chopped, against 4.15 and 0.68 uV estimated, at tt on the model.
   * - 46
     - The CMFB and power budgets disagreed: a 60 uA CMFB with all else kept gives 351 uA and
       0.632 mW, over the 0.62 mW first planned.
     - moderate
     - Power budget 0.64 mW. The chopper draws no static current, so the chopped OTA keeps it.
     - ``startup`` at tt (row ``power``): 0.632 mW with the chopper.
   * - 47
     - The flow's slack and violations would be checks of sign-off's block kind, which times
       and checks routed logic.
     - not adopted
     - The logic gets no configuration of kind block. Its flow script is a command bench
       that prints OpenROAD's own slack and violation figures as rows.
     - The ``flow`` bench's rows ``routed``, ``setup_slow``, ``hold_slow``, ``setup_fast`` and
       ``hold_fast``: 0 violations, slacks of 0.88, 0.26, 2.19 and 0.11 ns.
   * - 48
     - Documents gave ``grad``'s shift as the whole amplifier's (stage 2 cancels no gradient)
       and the start-up output CM without its zero input (a held full-scale sample fails
       ``vocm_range_startup`` at ss_cold).
     - moderate
     - Conditions stated with each figure.
     - No new run.
