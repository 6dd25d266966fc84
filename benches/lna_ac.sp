* lna_ac: botla_lna alone, differential voltage gain from its gates to its loaded outputs, 2.40-2.48 GHz
*
* The LNA as the chain uses it: gate DC from a diode replica of M1 (one 4 um finger, 1/24 of M1)
* at 100 uA (1/24 of 2.4 mA), fed to both gates through 5 kohm and the sources (as the balun's
* centre tap feeds them),
* vcas = vdd - 0.08 V (the bias block's value), and each output loaded by the next stage (100 fF)
* and the gain test's divider (C1 = 79 fF in series with its 5 C1 = 395 fF tap: 66 fF).
* The drive is differential, +-0.5 V AC through 50 ohm a side.
* Figures:
*   lna_gain_db  least 20 log10(|Voutp - Voutn| / |Vinp - Vinn|) over 17 points, 2.40-2.48 GHz,
*                at the LNA's pins
*   id_ma        supply current of the LNA into vdd over two (the current of one side), mA
*   rl_id_v      vdd - Voutp and vdd - Voutn at the operating point (two lines)
*   imbalance_db greatest |20 log10(|Voutp| / |Voutn|)| over the band
*   phase_deg    least and greatest phase(Voutp) - phase(Voutn), in 0..360 degrees (two lines)

Vdd vdd 0 {vdd}
Vcas vcas 0 {vdd - 0.08}
Vss vss 0 0

* gate bias: replica diode at M1's current density (1/24 of its width and of its 2.4 mA)
Iref vdd vg 100u
XMr vg vg vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
Rbp vg bp 5k
Rbn vg bn 5k
Cbp bp 0 10p
Cbn bn 0 10p

* differential source: 50 ohm a side, riding on the bias
Vip sp bp dc 0 ac 0.5
Vin sn bn dc 0 ac -0.5
Rsp sp inp 50
Rsn sn inn 50

* the LNA, its supply measured by Vmeas
Vmeas vdd vddl 0
Xdut inp inn outp outn vcas vddl vss botla_lna

* next stage and the gain test's divider on each output
Cnp outp 0 100f
Cnn outn 0 100f
Cdp outp 0 66f
Cdn outn 0 66f

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(vdd) i(vmeas)
op
let id = 1000 * i(vmeas) / 2
let rlp = v(vdd) - v(outp)
let rln = v(vdd) - v(outn)
echo "id_ma = $&id"
echo "rl_id_v = $&rlp"
echo "rl_id_v = $&rln"
ac lin 17 2.40e9 2.48e9
let g = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let imb = abs(db(v(outp) / v(outn)))
let ph = (180 / pi) * (cph(v(outp)) - cph(v(outn)))
let ph = ph - 360 * floor(ph / 360)
let n = length(g)
if n = 17
  let gmin = vecmin(g)
  let imax = vecmax(imb)
  let pmin = vecmin(ph)
  let pmax = vecmax(ph)
  echo "lna_gain_db = $&gmin"
  echo "imbalance_db = $&imax"
  echo "phase_deg = $&pmin"
  echo "phase_deg = $&pmax"
else
  echo "lna_ac: the AC sweep did not return 17 points"
end
.endc
.end
