Design review
=============

The plan was read by reviewers who had no part in it and worked concrete cases through it by
hand: headroom, range, stability and start-up at the worst corner. Rows 1 to 9 come from the
first reading, rows 10 to 12 from a second one, and row 13 was found while the first cut was
simulated. Each row is kept as the failing case, the fix, and the run or test that covers it.
"Whole run" means ``signoff run signoff/ota.toml``, which runs every bench at all five corners
on the schematic.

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
     - A pfet_01v8_lvt pair with ``vcmi`` = 0.6 V; pfet_01v8_lvt diodes in the error amplifier,
       whose reference side is mirrored into the NMOS diode that sets vcmfb.
     - ``icmr`` (three pair types at every corner, row ``input_window``) and ``make icmr``;
       ``ol`` prints the saturation margins of pair, tail, loads, second stage and error pair.
   * - 3
     - With the whole load mirrored from the error amplifier, the CM loop crosses over above the
       differential loop, next to the vcmfb pole, and its margin is 20 to 38 deg.
     - serious
     - The error pair's transconductance is lowered by about 3 kohm of degeneration between its
       split tails, giving a CM crossover of 3.8 to 6.7 MHz against about 9 to 10 MHz
       differential.
     - ``lb_cm`` at every corner (row ``pm_cm``): 54.0 deg worst, at ff_hot.
   * - 4
     - Loads tied to the CMFB diode run at gm/Id near 10, so gm3/gm1 near 1.5 and the offset
       sigma near 2.5 mV.
     - serious
     - The loads set their own density (7.5/4 fingers, gm/Id about 11 against the pair's 12);
       the vcmfb diode is two fingers of the same device. The whole load is on vcmfb (row 10).
     - ``ol`` with 100 samples at ss_cold (rows ``offset_sigma``, 0.97 mV, and ``yield_40``,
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
     - ``noise`` at every corner (20.4 to 26.1 nV/rtHz, estimated from .noise);
       ``tests/test_kit_noise.py`` shows a kit nfet, a kit pfet_01v8_lvt and a res_high_po
       making thermal and flicker noise in .noise.
   * - 9
     - The sensing-resistor fault (20k for 2meg) cannot move a model figure, because both
       settling times are read against their own final values.
     - moderate
     - A second fault entry that runs the ``model`` bench and fails on its fitted gain.
     - Not built yet: comes with the model (pending).
   * - 10
     - Powered up in hold with discharged capacitors at ss_cold, the outputs rise and lift the
       top plates until the pair turns off; loads with a fixed part on vbn then hold o1 low and
       the outputs latch at vdd, and 200 ns of reset cannot free them.
     - serious
     - The whole first-stage load is on vcmfb, so with the outputs high the CMFB turns the loads
       off and the full pair current pulls o1 up in the next reset phase. The lvt pair also
       keeps working with its gates lifted to about 0.7 V.
     - ``startup`` at every corner: supply, bias and references ramp from zero with the clocks
       running from phi2, zero input and discharged capacitors (row ``startup``, 8.96 mV
       worst).
   * - 11
     - With ``vcmi`` near ground the top plates swing about 0.27 V below ground in hold, and the
       off nfet switch to ``vcmi`` drains signal charge, an error that grows with amplitude.
     - serious
     - The lvt pair with ``vcmi`` = 0.6 V.
     - ``sh`` at every corner: row ``top_plate_floor`` (at least 50 mV; 149 mV at ss_cold) and
       row ``linearity`` (half against full scale after the same previous sample, at most
       0.05 %; 0.0013 % worst).
   * - 12
     - The load overdrive that the offset budget needs on vbn leaves the bias copies and the
       CMFB tail no headroom at 1.62 V, ss_cold, with regular pfet diodes.
     - serious
     - vbn units at 1 uA in 4/1 (Vdsat about 60 mV) in a low-voltage cascode mirror; vbp from
       pfet_01v8_lvt units with their drains held near vdd - 0.5 V; the tail and the stage-2
       loads are pfet_01v8_lvt.
     - ``ol`` margins at every corner (CMFB tail 161 mV, tail 144 mV at ss_cold); the bias block's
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
