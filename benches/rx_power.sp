* rx_power: BOTLA receive chain, supply power in receive mode, averaged over a transient
*
* The chain botla_rx in receive mode (rx_en = vdd), the antenna pin terminated by the 50 ohm
* source with no tone, each LNA output loaded by its next stage (100 fF). The transient starts
* from the operating point and runs 420 ns (the bias settles within a few ns of a defined
* start); the supply current is averaged from 200 to 400 ns, so a bias that would only hold
* at a solved operating point, or that drifts, shows here. The test blocks are off in receive
* mode; until they are connected, the detector's bias input is a diode-connected PMOS into the
* ibdet sink (test-path load estimate), whose current is counted.
* Figures: power_mw = the mean of v(vdd) i(vdd) over that window; idd_ma (the mean current)
* and idd_ripple_pct (its peak-to-peak spread in the window, in % of the mean) as extras.

.include ../spice/botla.spice

Vdd vdd 0 {vdd}
Rs ant 0 50
Xchip ant outp outn vdd 0 0 0 0 0 0 cmp vdd 0 botla

* next stage on each LNA output
Cnp outp 0 100f
Cnn outn 0 100f

* The gain-test blocks (injection switch, detector, comparator) are inside the chip, in their
* receive state: every test signal at 0, the switches open but for the shunts to vss.

.control
set num_threads=1
save i(Vdd) v(vdd)
tran 1n 420n
let idd = -i(Vdd)
let pdd = -i(Vdd) * v(vdd)
let iavg = 0
let pavg = 0
meas tran pavg avg pdd from=200n to=400n
meas tran iavg avg idd from=200n to=400n
meas tran imin min idd from=200n to=400n
meas tran imax max idd from=200n to=400n
if iavg > 0 and pavg > 0
  let p = 1000 * pavg
  let ima = 1000 * iavg
  let ripple = 100 * (imax - imin) / iavg
  echo "power_mw = $&p"
  echo "idd_ma = $&ima"
  echo "idd_ripple_pct = $&ripple"
else
  echo "rx_power: no supply current measured"
end
.endc
.end
