* abate-skew top: the four blocks and the estimated wire loads between them

* o1p and o1n come out on two pins each, core side and stage-2 side, for the CM loop-break
* bench: every common-mode path (the CMFB and the one back through the sampling caps) passes there.
* The core has its own supply pin, so that a bench can read the tail current.
* o1p and o1n are the o1 chopper's stage-2 side.
.subckt ota_split vdd vdd_core vss ibias vocm vcmi inp inn outp outn o1p o1n o1p_stage2 o1n_stage2 rst chop
Xbias vdd vss ibias vbp vbp ota_bias
Xchop vdd vss chop inp inn gp gn o1p_core o1n_core o1p o1n ota_chop
Xcore vdd_core vss gp gn o1p_core o1n_core vbp vcmfb ota_core
Xstage2 vdd vss o1p_stage2 o1n_stage2 outp outn vbp rst ota_stage2
Xcmfb vdd vss outp outn vocm vcmi vcmfb vbp ota_cmfb

* wire loads between the blocks, from a floorplan estimate of 0.1 fF/um on metal 1 and 2
* The core's own wiring of o1 and of the inputs comes from its extraction.
Cw_o1p_stage2 o1p_stage2 vss 7f
Cw_o1n_stage2 o1n_stage2 vss 7f
Cw_outp outp vss 30f
Cw_outn outn vss 30f
Cw_vcmfb vcmfb vss 20f
Cw_vbp vbp vss 40f
* the chopper beside the core, until it is drawn
Cw_gp gp vss 5f
Cw_gn gn vss 5f
Cw_o1p_core o1p_core vss 5f
Cw_o1n_core o1n_core vss 5f
.ends ota_split

.subckt ota vdd vss ibias vocm vcmi inp inn outp outn rst chop
Xsplit vdd vdd vss ibias vocm vcmi inp inn outp outn o1p o1n o1p o1n rst chop ota_split
.ends ota
