* the four blocks, each with an instance of a cell that does not exist
.subckt ota_bias vdd vss ibias vbp vbp_units
X1 vdd vss nokit_cell
.ends ota_bias
.subckt ota_core vdd vss inp inn o1p o1n vbp vcmfb
X1 vdd vss nokit_cell
.ends ota_core
.subckt ota_stage2 vdd vss o1p o1n outp outn vbp rst
X1 vdd vss nokit_cell
.ends ota_stage2
.subckt ota_cmfb vdd vss outp outn vocm vcmi vcmfb vbp
X1 vdd vss nokit_cell
.ends ota_cmfb
