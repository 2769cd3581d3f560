* S/H bench clocks: phi1 samples and resets, phi1e opens 1 ns before it, phi2 holds; 604 ns period
Vph1 ph1_src 0 PWL(0 {vdd} 100n {vdd} 199.75n {vdd} 200.25n 0 603.75n 0 604.25n {vdd} 704n {vdd}) r=100n
Vph1e ph1e_src 0 PWL(0 {vdd} 100n {vdd} 198.75n {vdd} 199.25n 0 603.75n 0 604.25n {vdd} 704n {vdd}) r=100n
Vph2 ph2_src 0 PWL(0 0 100n 0 201.75n 0 202.25n {vdd} 601.75n {vdd} 602.25n 0 704n 0) r=100n
Rph1 ph1_src ph1_raw 100
Rph1e ph1e_src ph1e_raw 100
Rph2 ph2_src ph2_raw 100
Xck1 ph1_raw ph1 ph1b vddd 0 sh_clock
Xck1e ph1e_raw ph1e ph1e_b vddd 0 sh_clock
Xck2 ph2_raw ph2 ph2b vddd 0 sh_clock
