* chopped S/H bench clocks: a 20 ns controller clock and a 600 ns sample period
* The phases keep sh's widths and non-overlap, and every phase edge falls 10 ns after a clk
* rising edge, so that the controller never samples phi1 while it moves.
Vclk clk_src 0 PULSE(0 {vdd} 0 0.5n 0.5n 9.5n 20n)
Vph1 ph1_src 0 PWL(0 {vdd} 110n {vdd} 209.75n {vdd} 210.25n 0 609.75n 0 610.25n {vdd} 710n {vdd}) r=110n
Vph1e ph1e_src 0 PWL(0 {vdd} 110n {vdd} 208.75n {vdd} 209.25n 0 609.75n 0 610.25n {vdd} 710n {vdd}) r=110n
Vph2 ph2_src 0 PWL(0 0 110n 0 211.75n 0 212.25n {vdd} 607.75n {vdd} 608.25n 0 710n 0) r=110n
Rclk clk_src clk_raw 100
Rph1 ph1_src ph1_raw 100
Rph1e ph1e_src ph1e_raw 100
Rph2 ph2_src ph2_raw 100
Xckc clk_raw clk clk_b vddd 0 sh_clock
Xck1 ph1_raw ph1 ph1b vddd 0 sh_clock
Xck1e ph1e_raw ph1e ph1e_b vddd 0 sh_clock
Xck2 ph2_raw ph2 ph2b vddd 0 sh_clock
