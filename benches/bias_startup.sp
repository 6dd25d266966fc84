* bias_startup: BOTLA receive chain, start-up after a 1 ms supply ramp from 0 V
*
* vdd ramps linearly from 0 V to {vdd} over 1 ms and then holds; rx_en is tied to vdd, so the
* chain is in receive mode as the supply rises. The antenna pin is terminated by the 50 ohm
* source, each LNA output loaded by its next stage (100 fF). The transient starts from all
* nodes at 0 V (uic), runs to 1.1 ms with steps of 0.1 us at most.
* Figure: start_us = time from the end of the ramp (1 ms, DR3: not its 90% point) until the
* supply current stays within 5% of its final value (the value at 1.1 ms): the time of the last
* sample after 1 ms outside that band; 0 if none is (settled at the ramp's end). A final
* current under 1 mA prints no value (the bias did not start). Extra: idd_final_ma.
* A second run holds vdd at {vdd} and steps rx_en from 0 to vdd at 1 us (100 ps edge, 50 ohm):
* wake_us is the time from that edge until the supply current stays within 5% of its value at
* 6 us, in the same way; idd_off_ua is the current before the edge (power-down). This run needs
* the start-up circuit: a slow supply ramp starts the bias even without it, an enable step does not.

.include ../spice/botla.spice

* ramp = 1: the supply ramp, rx_en tied to vdd; ramp = 0: vdd steady, rx_en stepped
.param ramp=1
Vdd vdd 0 pwl(0 {(1 - ramp) * vdd} 1m {vdd} 1.1m {vdd})
* rx_en: with ramp = 1 the same 0 to {vdd} ramp as vdd (tied), with ramp = 0 a step at 1 us
Ven ensrc 0 pwl(0 0 {ramp * 0.5m + (1 - ramp) * 1u} {ramp * vdd / 2} {ramp * 1m + (1 - ramp) * 1.0001u} {vdd} 1.1m {vdd})
Ren ensrc rx_en 50
Rs ant 0 50
Xchip ant outp outn rx_en 0 0 0 0 0 0 cmp vdd 0 botla

* next stage on each LNA output
Cnp outp 0 100f
Cnn outn 0 100f

* The gain-test blocks (injection switch, detector, comparator) are inside the chip, in their
* receive state: every test signal at 0, the switches open but for the shunts to vss.

.control
set num_threads=1
save i(Vdd)
tran 20n 1.1m 0 0.1u uic
let idd = -i(Vdd)
* final value: the last sample (a meas at the stop time can fail)
let ifin = idd[length(idd) - 1]
let ifma = 1000 * ifin
if ifin < 1m
  echo "bias_startup: final supply current $&ifma mA is under 1 mA: the bias did not start"
  echo "idd_final_ma = $&ifma"
else
  * samples after the ramp's end whose current is outside the +-5% band; the last of them
  * (or the ramp's end if there is none) is when the current has settled for good
  let outside = (abs(idd - ifin) gt (0.05 * ifin)) * (time ge 1m)
  let tlast = vecmax(outside * time)
  let st = 0
  if tlast > 1m
    let st = 1e6 * (tlast - 1m)
  end
  echo "start_us = $&st"
  echo "idd_final_ma = $&ifma"
end
* enable step at full supply, from the power-down operating point
alterparam ramp=0
reset
tran 2n 7u 0 10n
let idd = -i(Vdd)
let ion = idd[length(idd) - 1]
let ioff = vecmax(idd * (time gt 0.5u) * (time lt 0.9u))
let ioffua = 1e6 * ioff
echo "idd_off_ua = $&ioffua"
if ion < 1m
  echo "bias_startup: no receive current after the enable step"
else
  let outside = (abs(idd - ion) gt (0.05 * ion)) * (time ge 1u)
  let tlast = vecmax(outside * time)
  let wk = 0
  if tlast > 1u
    let wk = 1e6 * (tlast - 1u)
  end
  echo "wake_us = $&wk"
end
.endc
.end
