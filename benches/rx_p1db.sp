* rx_p1db: BOTLA receive chain, input 1 dB compression point at 2.44 GHz (transient sweep)
*
* The chain botla_rx in receive mode, each LNA output loaded by its next stage (100 fF), driven
* at the antenna pin by a 50 ohm source with a 2.44 GHz sine of EMF amplitude
* Vemf = sqrt(8 * 50 ohm * Pav): Pav is the available power, stepped from -40 to -6 dBm in
* 2 dB steps. Each level is one transient from the operating point, 51 cycles long, under the
* integration of every tone-carrying bench (benches/tone_step.inc); the 2.44 GHz Fourier term
* of Voutp - Voutn is taken over the last 24 whole cycles
* (cycles 25 to 49), as A = sqrt(a^2 + b^2), a, b = (2/Tw) integral of v cos, v sin.
* G(Pav) = 20 log10(A / Vemf); the small-signal value G0 is G at -40 dBm. Figure: ip1db_dbm,
* the Pav where G first falls 1 dB below G0, linearly interpolated between levels (printed as
* the top level if the chain has not compressed by then). Extra: g0_db, and gain_db_at_m22
* (G - G0 at -22 dBm). Table: rx_p1db.txt in the run folder, G at each level, for the
* datasheet's plot.

.include ../spice/botla.spice
.param pav_dbm=-40

Vdd vdd 0 {vdd}
Vs src 0 dc 0 sin(0 {sqrt(400 * 1e-3 * pwr(10, pav_dbm / 10))} 2.44e9)
Rs src ant 50
Xchip ant outp outn vdd 0 0 0 0 0 0 cmp vdd 0 botla

* next stage on each LNA output
Cnp outp 0 100f
Cnn outn 0 100f

* The gain-test blocks (injection switch, detector, comparator) are inside the chip, in their
* receive state: every test signal at 0, the switches open but for the shunts to vss.

.control
set num_threads=1
save v(outp) v(outn)
.include tone_step.inc
* 10 ps here, finer than tone_step.inc's 15 ps: the Fourier terms of a compressed, harmonic-rich
* output need more points a cycle (tests/test_benches.tcl: at 15 ps the ideal tanh stand-in's 1 dB
* point read 0.10 dB high, at 10 ps within 0.02 dB).
set tone_step = 10p
let fr = 2.44e9
let tc = 1 / fr
let t1 = 25 * tc
let t2 = 49 * tc
let tstop = 51 * tc
let levels = vector(18) * 2 - 40
let gains = vector(18) * 0
let k = 0
while k < 18
  let pl = levels[k]
  alterparam pav_dbm = $&pl
  reset
  tran $tone_step $&tstop 0 $tone_step
  let vd = v(outp) - v(outn)
  let vc = vd * cos(2 * pi * fr * time)
  let vs = vd * sin(2 * pi * fr * time)
  let ia = 0
  let ib = 0
  meas tran ia integ vc from=$&t1 to=$&t2
  meas tran ib integ vs from=$&t1 to=$&t2
  let amp = (2 / (t2 - t1)) * sqrt(ia^2 + ib^2)
  let vemf = sqrt(400 * 1e-3 * 10^(pl / 10))
  let gains[k] = 20 * log10(amp / vemf)
  let k = k + 1
end
let g0 = gains[0]
let p1 = levels[17]
let found = 0
let k = 1
while k < 18
  if found = 0
    if gains[k] < g0 - 1
      let x = (g0 - 1 - gains[k-1]) / (gains[k] - gains[k-1])
      let p1 = levels[k-1] + x * (levels[k] - levels[k-1])
      let found = 1
    end
  end
  let k = k + 1
end
let gm22 = gains[9] - g0
print levels gains
* no signal at the outputs (G0 -inf, nan or under -100 dB): no 1 dB point, and no figure
if g0 > -100
  echo "ip1db_dbm = $&p1"
else
  echo "rx_p1db: no signal at the outputs (G0 $&g0 dB), so no 1 dB point"
end
echo "g0_db = $&g0"
echo "gain_db_at_m22 = $&gm22"
* The datasheet's curve (scripts/datasheet_plots.py): G against Pav at the 18 levels, written to
* rx_p1db.txt in the run folder (pin_dbm, gain_db), from a plot of their own with Pav as its scale.
setplot new
let pin_dbm = levels
let gain_db = gains
setscale pin_dbm
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata rx_p1db.txt gain_db
.endc
.end
