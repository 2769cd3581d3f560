abate-skew model: slew in a gain of -1 around 1 pF capacitors, a 3.2 V differential step
.include ota_model.spice

Vdd vdd 0 1.8
Ibias 0 ibias 10u
Vocm vocm 0 0.9
Vrst rst 0 0
Vchop chop 0 0
Vcmi vcmi 0 0.6

* source difference -1.6 V, +1.6 V at 20 ns, back at 220 ns, 1 ns edges
Vstep step 0 pwl(0 -0.8 20n -0.8 21n 0.8 220n 0.8 221n -0.8)
Esp sp vcmi step 0 1
Esn sn vcmi step 0 -1

* feedback as the S/H in hold, outp to inn and outn to inp
* The 100 Meg resistors only set the DC levels, 200 us against a 400 ns run.
Cip sp inn 1p
Cfp outp inn 1p
Cin sn inp 1p
Cfn outn inp 1p
Rip sp inn 100meg
Rfp outp inn 100meg
Rin sn inp 100meg
Rfn outn inp 100meg
Clp outp 0 2p
Cln outn 0 2p

Xdut vdd 0 ibias vocm vcmi inp inn outp outn rst chop ota_model

.control
pre_osdi ota.osdi
set num_threads=1
tran 0.05n 420n
wrdata slew.dat v(outp) v(outn)
.endc
.end
