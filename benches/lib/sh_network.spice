* flip-around S/H around the OTA, 1 pF sampling and 2 pF load a side

* clock buffer: a phase and its complement
.subckt sh_clock raw ph phb vddd vss
Xi1 raw vss vss vddd vddd phb sky130_fd_sc_hd__inv_2
Xi2 phb vss vss vddd vddd ph sky130_fd_sc_hd__inv_2
.ends sh_clock

* cap a samples vip and feeds back from outp to inn, cap b the other way
* MIM top plate (c0) on the OTA input, bottom plate on the switched side
.subckt sh_network vddd vss vip vin vcmi ph1 ph1b ph1e ph2 ph2b inp inn outp outn
XCa inn ba sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCb inp bb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* sample
XSa vip ba ph1 ph1b vddd vss sh_tg
XSb vin bb ph1 ph1b vddd vss sh_tg
XTa inn vcmi ph1e vss sh_nsw
XTb inp vcmi ph1e vss sh_nsw

* hold
XFa ba outp ph2 ph2b vddd vss sh_tg
XFb bb outn ph2 ph2b vddd vss sh_tg

* reset
XR outp outn ph1 ph1b vddd vss sh_tg

* load
XLa outp vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
XLb outn vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
.ends sh_network
