det_alone: botla_det alone, its reading of an ideal differential tone at the threshold
* The detector's inputs driven directly by an ideal differential tone at 2.44 GHz, 5 mV peak a side
* in antiphase (10 mV differential: the threshold's reading, the reference tone of -30 dBm at the
* pin or 14 dB of gain on the inject path), through the gain test's zero and reference phases at
* 32 MHz: 20 ns idle, det_en = zero = 1 for 8 cycles (250 ns), then zero = 0 and the tone on for
* 14 cycles. hold stays low, so vhold tracks. Sequencer stand-ins through 500 ohm, 100 ps edges.
* ibdet: the bias block's stand-in, a 20 uA NMOS-mirror sink on its own supply.
* Figures:
*   read_mv    vdet averaged over the last 19 ns of the tone phase less its zero-phase level
*              (averaged over the last 19 ns of the zero phase)
*   v_zero     vdet's zero-phase level (V)
*   settle_us  time from the tone's start until vdet stays within 2% of its final reading

.param tr=100p rdrv=500 t0=20n tz1=270n
.param adiff=0.01

vdd vdd 0 {vdd}
vbb vbb 0 {vdd}
iref vbb nref 20u
xnr nref nref 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xns ibdet nref 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

ven ens 0 pwl(0 0 {t0} 0 {t0+tr} {vdd})
vz zs 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {tz1} {vdd} {tz1+tr} 0)
ren ens en {rdrv}
rz zs zero {rdrv}
vh hold 0 0

* the tone starts with zero's fall
vip inp_sw 0 sin(0 {adiff/2} 2.44e9 {tz1})
vin inn_sw 0 sin(0 {-adiff/2} 2.44e9 {tz1})

xdet inp_sw inn_sw en zero hold vdet vhold ibdet vdd 0 botla_det

.control
set num_threads=1
save v(vdet) v(vhold)
tran 20p 707.5n 0 20p
meas tran vz avg v(vdet) from=250n to=269n
meas tran vr avg v(vdet) from=687.5n to=706.5n
let rd = 1000*(vr - vz)
let tol = 0.02*abs(vr - vz)
let err = abs(v(vdet) - vr) - tol
meas tran tset when err=0 fall=last from=271n to=706.5n
let settle = (tset - 270e-9)*1e6
echo "read_mv = $&rd"
echo "v_zero = $&vz"
echo "settle_us = $&settle"
.endc
.end
