* A stand-in with a known answer for the bench-load search of scripts/selftest_edge.tcl:
* an ideal differential amplifier of voltage gain 10 (20 dB) from ant to outp - outn, with
* 50 ohm behind each output (100 ohm differential). A load R across the outputs gives a gain
* of 10 R / (R + 100): 12.5 dB at R = 72.92 ohm, 15.5 dB at R = 147.32 ohm.
Vrf src 0 dc 0 ac 1
Rs src ant 50
Rin ant 0 50
Ep xp 0 ant 0 5
En xn 0 ant 0 -5
Rp xp outp 50
Rn xn outn 50
Rload outp outn 1e6
