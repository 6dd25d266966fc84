bias_dc: botla_bias alone, its receive-mode currents and voltages after an enable step
* The bias block with its real loads: vg into the centre-tap decoupling (cap_cmim 36 um x 36 um,
* as Xcct in botla_rx), ibdet from a diode-connected NMOS to its own supply (the 20 uA sink then
* sits one Vgs under vdd, in the detector's range), vcas on its own Ccas only (the cascode gates
* draw no DC). vdd at {vdd}; en steps from 0 to vdd at 1 us through 50 ohm (100 ps edge), as rx_en.
* The transient starts from the power-down operating point and runs to 20 us in steps of 5 ns at most.
* Figures (at 20 us):
* (all but idd_off_ua only if vg rose above 0.2 V: a bias that did not start prints none of them)
*   idd_ua    current from the bias block's vdd (the load diode has its own supply): the bias
*             budget of the receive power, <= 0.3 mA (architecture: LNA 2 x 2.4 mA, bias <= 0.3 mA)
*   ibdet_ua  current the detector's sink draws from its load (about 20 uA)
*   vg_v      the LNA gate bias (the replica's gate, through Rrc: no DC drop)
*   vcas_v    the cascode gate bias
*   wake_us   time from the enable edge until vg stays within 1% of its value at 20 us
*   idd_off_ua  vdd current before the edge (power-down)

.param ten=1u

Vdd vdd 0 {vdd}
Ven ensrc 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
Ren ensrc en 50
Xdut en vdd 0 vg vcas ibdet botla_bias

* centre-tap decoupling: the kit's MIM, as in botla_rx
Xcct vg 0 cap_cmim w=36e-6 l=36e-6 m=1
* ibdet load: diode-connected NMOS from its own supply (the ammeter is Vld)
Vld vld 0 {vdd}
XMld vld vld ibdet 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

.control
set num_threads=1
save i(Vdd) i(Vld) v(vg) v(vcas) v(ibdet)
tran 5n 20u 0 5n
let idd = -i(Vdd)
let n = length(idd) - 1
let iddua = 1e6 * idd[n]
let ibua = -1e6 * i(Vld)[n]
let vgf = v(vg)[n]
let vcf = v(vcas)[n]
let ioff = 1e6 * vecmax(idd * (time gt 0.5u) * (time lt 0.9u))
echo "idd_off_ua = $&ioff"
if vgf < 0.2
  * no running figures: a bias that did not start has no value, so its rows fail
  echo "bias_dc: vg $&vgf V at 20 us: the bias did not start"
else
  echo "idd_ua = $&iddua"
  echo "ibdet_ua = $&ibua"
  echo "vg_v = $&vgf"
  echo "vcas_v = $&vcf"
  * the last sample after the edge outside +-1% of the final vg marks the wake-up
  let outside = (abs(v(vg) - vgf) gt (0.01 * vgf)) * (time ge 1u)
  let tlast = vecmax(outside * time)
  let wk = 0
  if tlast > 1u
    let wk = 1e6 * (tlast - 1u)
  end
  echo "wake_us = $&wk"
end
.endc
.end
