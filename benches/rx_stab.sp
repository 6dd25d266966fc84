* rx_stab: BOTLA receive chain, mixed-mode stability factor mu from 0.1 to 10 GHz
*
* Two-port: port 1 the single-ended antenna pin (Z0 = 50 ohm), port 2 the differential output
* (outp - outn, Z0 = 100 ohm differential, each output terminated by 50 ohm through a 1 uF DC
* block, so the common mode of port 2 sits in its own 25 ohm reference). The DUT keeps its
* next-stage loads (100 fF each output) and the test-path load estimate.
* The S-parameters come from two AC runs (power waves a = (V + Z0 I)/(2 sqrt Z0),
* b = (V - Z0 I)/(2 sqrt Z0), mixed-mode b_d = (b_p - b_n)/sqrt 2):
*   run 1: 1 V EMF at port 1, port 2 terminated:        S11 = 2 V1 - 1,  S21 = sqrt2 (Vp - Vn)
*   run 2: +1 V / -1 V EMF at the two output terminals (pure differential wave), port 1
*          terminated:                                   S22 = Vp - Vn - 1, S12 = sqrt2 V1
* mu = (1 - |S11|^2) / (|S22 - conj(S11) D| + |S12 S21|), D = S11 S22 - S12 S21
* (Edwards and Sinsky): mu > 1 is unconditional stability, and mu is the distance from the
* centre of the Smith chart to the nearest unstable load. Figure: mu_min, least over 81 points
* (40 a decade) from 0.1 to 10 GHz; extra figure mu_min_freq_ghz, where it occurs.
* Table: rx_stab.txt in the run folder, mu at the 81 points, for the datasheet's plot.

.include ../spice/botla.spice
.param a1=1 a2=0

Vdd vdd 0 {vdd}
Xchip ant outp outn vdd 0 0 0 0 0 0 cmp vdd 0 botla

* next stage on each LNA output
Cnp outp 0 100f
Cnn outn 0 100f

* The gain-test blocks (injection switch, detector, comparator) are inside the chip, in their
* receive state: every test signal at 0, the switches open but for the shunts to vss.

* port 1: antenna, 50 ohm
V1 src1 0 dc 0 ac {a1}
R1 src1 ant 50
* port 2: differential output, 50 ohm a side through DC blocks (bench parts)
Cbp outp tp 1u
Rtp tp srcp 50
Vtp srcp 0 dc 0 ac {a2}
Cbn outn tn 1u
Rtn tn srcn 50
Vtn srcn 0 dc 0 ac {a2} 180

.control
set num_threads=1
save v(ant) v(tp) v(tn)
ac dec 40 0.1e9 10e9
let s11 = 2 * v(ant) - 1
let s21 = sqrt(2) * (v(tp) - v(tn))
alterparam a1=0
alterparam a2=1
reset
ac dec 40 0.1e9 10e9
let s22 = v(tp) - v(tn) - 1
let s12 = sqrt(2) * v(ant)
let s11 = ac1.s11
let s21 = ac1.s21
let dd = s11 * s22 - s12 * s21
let s11c = real(s11) - j(imag(s11))
let mu = (1 - mag(s11)^2) / (mag(s22 - s11c * dd) + mag(s12 * s21))
let mu = real(mu)
if length(mu) = 81
  let mumin = vecmin(mu)
  let k = 0
  let fmin = 0
  while k < length(mu)
    if mu[k] = mumin
      let fmin = real(frequency[k]) / 1e9
    end
    let k = k + 1
  end
  echo "mu_min = $&mumin"
  echo "mu_min_freq_ghz = $&fmin"
else
  echo "rx_stab: the AC sweeps did not return 81 points"
end
* The datasheet's curve (scripts/datasheet_plots.py): mu at the 81 points, written to rx_stab.txt
* in the run folder (frequency, mu).
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata rx_stab.txt mu
.endc
.end
