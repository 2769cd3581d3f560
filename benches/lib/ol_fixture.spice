* open loop at the pair's hold-phase common mode, with a bench DC servo that nulls the
* differential output
* The core is fed through its own supply pin, whose current is the tail's.
Xdut vdd vdd_core 0 ibias vocm vcmi inp inn outp outn o1p o1n o1p o1n rst chop ota_split
Vcore vdd vdd_core 0

* o1 equaliser off
Vrst rst_src 0 0
Rrst rst_src rst 100

XLp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
XLn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

* inputs: the hold-phase CM +- half of (servo correction + test signal), through 100 ohm
Vac vac 0 dc 0 ac 1
Bp inp_src 0 V = V(vcmi) - ({khold_up * min(dvin, 0) + khold_down * max(dvin, 0)}) + 0.5 * (V(servo) + V(vac))
Bn inn_src 0 V = V(vcmi) - ({khold_up * min(dvin, 0) + khold_down * max(dvin, 0)}) - 0.5 * (V(servo) + V(vac))
Rp inp_src inp 100
Rn inn_src inn 100

* servo: integrator on the differential output, crossover near 0.3 mHz
Gservo servo 0 outp outn 1
Rservo servo 0 1meg
Cservo servo 0 1e6
