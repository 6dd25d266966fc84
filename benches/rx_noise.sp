* rx_noise: BOTLA receive chain, noise figure over 2.40-2.48 GHz from .noise
*
* The chip botla in receive mode, driven at the antenna pin by a 50 ohm source; every part, the
* balun's winding resistance included, is at the corner's temperature. Output: v(outp, outn), each
* output loaded by its next stage (100 fF). The source is referred to 290 K whatever the corner:
* the source resistor's own noise (at the corner's temperature) is taken out of the input-referred
* density e_in and 4 k 290 K 50 ohm put in its place: F = 1 + e_dut^2 / (4 k 290 K 50 ohm).
* Figures: nf_db = greatest NF over 17 points 2.40-2.48 GHz; pin_gate_db = least passive gain
* antenna pin to differential gate (DR1), printed beside it; nf_rl_check = the output noise of
* RLa alone at 2.44 GHz in nV/sqrt(Hz), which shows that the rppd loads make thermal noise.
* The default sparse solver is used: KLU breaks .noise.

.include ../spice/botla.spice

Vdd vdd 0 {vdd}
Vs src 0 dc 0 ac 1
Rs src ant 50
Xchip ant outp outn vdd 0 0 0 0 0 0 cmp vdd 0 botla

* next stage on each LNA output
Cnp outp 0 100f
Cnn outn 0 100f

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
let rl = onoise_n.xchip.xrx.xlna.xrla.nr1
if length(nf) = 17
  let nfmax = vecmax(nf)
  let rlc = 1e9 * rl[8]
  echo "nf_db = $&nfmax"
  echo "pin_gate_db = $ggm"
  echo "nf_rl_check = $&rlc"
else
  echo "rx_noise: the noise sweep did not return 17 points"
end
.endc
.end
