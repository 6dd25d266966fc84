* rx_noise: BOTLA receive chain, noise figure over 2.40-2.48 GHz from .noise
*
* The chip botla in receive mode, driven at the antenna pin by a 50 ohm source; every part, the
* balun's winding resistance included, is at the corner's temperature. Output: v(outp, outn), each
* output loaded by its next stage (100 fF). The source is referred to 290 K whatever the corner:
* the source resistor's own noise (at the corner's temperature) is taken out of the input-referred
* density e_in and 4 k 290 K 50 ohm put in its place: F = 1 + e_dut^2 / (4 k 290 K 50 ohm).
* Figures: nf_db = greatest NF over 17 points 2.40-2.48 GHz; pin_gate_db = least passive gain
* antenna pin to differential gate (DR1), printed beside it; rppd_noise_ratio shows that the kit's
* poly resistors make thermal noise in .noise: a bench-side rppd (outside the chip, fed by a
* noiseless AC current source) against an ideal 10 kohm resistor fed alike, each at the corner's
* temperature. For a resistor R alone, onoise = sqrt(4 k T R) and the transfer is R, so
* onoise x inoise = 4 k T whatever R is: the ratio of the two products is 1 for a thermal rppd.
* Taken at 1 MHz, where the rppd's own capacitance turns no part of its impedance reactive (at
* 2.44 GHz the product falls by the cosine of its phase).
* The default sparse solver is used: KLU breaks .noise.
* Table: rx_noise.txt in the run folder, NF from 2.2 to 2.7 GHz (a third noise run, after the
* figures), for the datasheet's plot.

.include ../spice/botla.spice

Vdd vdd 0 {vdd}
Vs src 0 dc 0 ac 1
Rs src ant 50
Xchip ant outp outn vdd 0 0 0 0 0 0 cmp vdd 0 botla

* next stage on each LNA output
Cnp outp 0 100f
Cnn outn 0 100f

* the thermal-noise check of the kit's rppd, apart from the chip
Ichk1 0 nrp dc 0 ac 1
Xrchk nrp 0 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
Ichk2 0 nri dc 0 ac 1
Rchk nri 0 10k

* The gain-test blocks (injection switch, detector, comparator) are inside the chip, in their
* receive state: every test signal at 0, the switches open but for the shunts to vss.

.control
set num_threads=1
option sparse
ac lin 17 2.40e9 2.48e9
let gg = db((v(xchip.xrx.s3) - v(xchip.xrx.s4)) / v(ant))
let ggmin = vecmin(gg)
set ggm = $&ggmin
noise v(outp, outn) Vs lin 17 2.40e9 2.48e9 1
setplot noise1
* The source's own noise is taken out of e_in and 4 k 290 K 50 ohm put in: F = 1 + e_dut^2 / (4 k 290 K 50).
* (A resistor instance's temp=T is not a way to hold it at 290 K: ngspice 45 puts it at 27 C + T.)
let ers2 = (onoise_rs * inoise_spectrum / onoise_spectrum)^2
let nf = 10 * log10(1 + (inoise_spectrum^2 - ers2) / (4 * 1.380649e-23 * 290 * 50))
let ok = length(nf) = 17
let nfmax = vecmax(nf)
set nfm = $&nfmax
set okv = $&ok
* the rppd check: plots noise3 and noise5 hold the two spectra (noise2, noise4: their integrals)
noise v(nrp) Ichk1 lin 2 1e6 2e6 1
setplot noise3
let prp = onoise_spectrum[0] * inoise_spectrum[0]
set prpv = $&prp
noise v(nri) Ichk2 lin 2 1e6 2e6 1
setplot noise5
let pri = onoise_spectrum[0] * inoise_spectrum[0]
let rpr = $prpv / pri
if $okv = 1
  echo "nf_db = $nfm"
  echo "pin_gate_db = $ggm"
  echo "rppd_noise_ratio = $&rpr"
else
  echo "rx_noise: the noise sweep did not return 17 points"
end
* The datasheet's curve (scripts/datasheet_plots.py), after every figure: a third noise run,
* 2.2-2.7 GHz in 20 MHz steps (its spectra in plot noise7), NF as above, written to rx_noise.txt
* in the run folder (frequency, nf_db).
noise v(outp, outn) Vs lin 26 2.2e9 2.7e9 1
setplot noise7
let ers2 = (onoise_rs * inoise_spectrum / onoise_spectrum)^2
let nf_db = 10 * log10(1 + (inoise_spectrum^2 - ers2) / (4 * 1.380649e-23 * 290 * 50))
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata rx_noise.txt nf_db
.endc
.end
