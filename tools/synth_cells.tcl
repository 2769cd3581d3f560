# RTL onto the kit's standard cells at tt, for the transistor-level benches
yosys -import
set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_verilog -sv $::env(RTL)
synth -top $::env(TOP) -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

check -assert
stat -liberty $liberty
write_json $::env(JSON)
