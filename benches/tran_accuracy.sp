* tran_accuracy: the receive chain's transient gain at 2.44 GHz against its AC gain
*
* The chip botla in receive mode (rx_en = vdd, test blocks off), as in rx_ac: a 50 ohm source at
* the antenna pin, each LNA output loaded by its next stage (100 fF). First the AC gain
* 20 log10(|Voutp - Voutn| / |Vemf|) at 2.44 GHz; then a transient with a 20 mV EMF sine at
* 2.44 GHz (the -30 dBm test tone), 60 ns, under the integration of every tone-carrying bench
* (benches/tone_step.inc), and its gain from the 2.44 GHz Fourier terms of Voutp - Voutn over
* the last 48 whole cycles (A = (2/Tw) sqrt(Ic^2 + Is^2), Ic, Is the integrals of v cos and
* v sin). Both gains are referred to the source EMF, so the pin's own loading cancels.
* Figures: ac_gain_db, tran_gain_db, and tran_error_db = |tran_gain_db - ac_gain_db|.

.include ../spice/botla.spice

Vdd vdd 0 {vdd}
Vs src 0 dc 0 ac 1 sin(0 20m 2.44e9)
Rs src ant 50
Xchip ant outp outn vdd 0 0 0 0 0 0 cmp vdd 0 botla

* next stage on each LNA output
Cnp outp 0 100f
Cnn outn 0 100f

.control
set num_threads=1
save v(outp) v(outn)
ac lin 1 2.44e9 2.44e9
let gacv = db(v(outp) - v(outn))
* kept as a variable: the vectors of the AC plot are out of reach once the transient's plot is made
set gac = $&gacv
.include tone_step.inc
tran $tone_step 60n 0 $tone_step
let fr = 2.44e9
let tc = 1 / fr
let t2 = floor(60n / tc) * tc
let t1 = t2 - 48 * tc
let vd = v(outp) - v(outn)
let vc = vd * cos(2 * pi * fr * time)
let vs = vd * sin(2 * pi * fr * time)
let ia = 0
let ib = 0
meas tran ia integ vc from=$&t1 to=$&t2
meas tran ib integ vs from=$&t1 to=$&t2
let amp = (2 / (t2 - t1)) * sqrt(ia^2 + ib^2)
let gtr = 20 * log10(amp / 20m)
let err = abs(gtr - $gac)
if amp > 0
  echo "ac_gain_db = $gac"
  echo "tran_gain_db = $&gtr"
  echo "tran_error_db = $&err"
else
  echo "tran_accuracy: no 2.44 GHz term at the outputs"
end
.endc
.end
