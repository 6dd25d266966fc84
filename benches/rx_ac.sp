* rx_ac: BOTLA receive chain, small-signal gain, S11, output balance over 2.40-2.48 GHz
*
* The chip botla: the chain botla_rx (ctune, balun model, LNA, bias) with the test blocks in receive mode (rx_en = vdd), driven at the
* antenna pin by a 50 ohm source of 1 V AC EMF. Each LNA output drives its next stage (100 fF).
* Figures, over 17 points from 2.40 to 2.48 GHz:
*   gain_db      least 20 log10(|Voutp - Voutn| / |Vant|), Vant the antenna-pin voltage
*   s11_db       greatest 20 log10|S11|, S11 = (2 Vant - Vs) / Vs against the 50 ohm source
*   imbalance_db greatest |20 log10(|Voutp| / |Voutn|)|
*   phase_deg    least and greatest phase(Voutp) - phase(Voutn), in 0..360 degrees (two lines)
* Extra figures: pin_gate_db (least passive gain, antenna pin to differential gate, DR1),
* lna_db (least LNA gain, differential gate to loaded output), and at the operating point the
* drain-source voltage of each LNA device from its nodes (DR2: m1a_vds_v = V(da), m2a_vds_v =
* V(outp) - V(da), likewise b), and RL*I_D of each side (rl_id_v, vdd - Voutp and vdd - Voutn).
* Node voltages only: the drawn LNA's extracted devices carry other names than the schematic's.
* Table: rx_ac.txt in the run folder, gain and S11 from 2.2 to 2.7 GHz (a second sweep, after the
* figures), for the datasheet's plot.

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
save v(ant) v(src) v(outp) v(outn) v(xchip.xrx.s3) v(xchip.xrx.s4) v(vdd) v(xchip.xrx.xlna.da) v(xchip.xrx.xlna.db)
op
let m1a = v(xchip.xrx.xlna.da)
let m1b = v(xchip.xrx.xlna.db)
let m2a = v(outp) - v(xchip.xrx.xlna.da)
let m2b = v(outn) - v(xchip.xrx.xlna.db)
let rlp = v(vdd) - v(outp)
let rln = v(vdd) - v(outn)
echo "m1a_vds_v = $&m1a"
echo "m1b_vds_v = $&m1b"
echo "m2a_vds_v = $&m2a"
echo "m2b_vds_v = $&m2b"
echo "rl_id_v = $&rlp"
echo "rl_id_v = $&rln"

ac lin 17 2.40e9 2.48e9
let vd = v(outp) - v(outn)
let g = db(vd / v(ant))
let gg = db((v(xchip.xrx.s3) - v(xchip.xrx.s4)) / v(ant))
let gl = db(vd / (v(xchip.xrx.s3) - v(xchip.xrx.s4)))
let s11 = db(2 * v(ant) / v(src) - 1)
let imb = abs(db(v(outp) / v(outn)))
let ph = (180 / pi) * (cph(v(outp)) - cph(v(outn)))
* fold into 0..360
let ph = ph - 360 * floor(ph / 360)
let n = length(g)
if n = 17
  let gmin = vecmin(g)
  let smax = vecmax(s11)
  let imax = vecmax(imb)
  let pmin = vecmin(ph)
  let pmax = vecmax(ph)
  let ggmin = vecmin(gg)
  let glmin = vecmin(gl)
  echo "gain_db = $&gmin"
  echo "s11_db = $&smax"
  echo "imbalance_db = $&imax"
  echo "phase_deg = $&pmin"
  echo "phase_deg = $&pmax"
  echo "pin_gate_db = $&ggmin"
  echo "lna_db = $&glmin"
else
  echo "rx_ac: the AC sweep did not return 17 points"
end
* The datasheet's curve (scripts/datasheet_plots.py), after every figure: a second sweep,
* 2.2-2.7 GHz in 10 MHz steps, written to rx_ac.txt in the run folder (frequency, gain_db, s11_db).
ac lin 51 2.2e9 2.7e9
let gain_db = db((v(outp) - v(outn)) / v(ant))
let s11_db = db(2 * v(ant) / v(src) - 1)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata rx_ac.txt gain_db s11_db
.endc
.end
