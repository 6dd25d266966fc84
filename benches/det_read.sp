det_read: detector readings, settling and the comparator's decision through one gain-test sequence
* The injection switch, detector and comparator in a transient driven by stand-ins for the
* sequencer's outputs (PWL, 100 ps edges, through 500 ohm as a standard-cell buffer would drive).
* Sequence at 32 MHz (31.25 ns), compressed only at the start (20 ns idle):
*   0      - 20 ns      receive state: det_en = zero = sel_ref = sel_inj = hold = cmp_clk = 0
*   20     - 270 ns     det_en = 1, zero = 1 (8 cycles)
*   270    - 707.5 ns   sel_ref = 1, zero = 0, hold = 0 (14 cycles)
*   707.5  - 738.75 ns  hold = 1 (1 cycle, sel_ref still 1)
*   738.75 - 1176.25 ns sel_ref = 0, sel_inj = 1 (14 cycles)
*   1176.25 ns on       comparator samples: cmp_clk = 1 in the second half of each cycle (3 shown)
* Tone: 2.44 GHz. Antenna: EMF 20 mV peak through 50 ohm into the pin, pin terminated by 50 ohm
* (the matched chain input), so about 10 mV peak at the pin (-30 dBm available). LNA outputs:
* 0.8 V DC through 150 ohm each, antiphase, differential EMF 5 x 20 mV / 2 = 50 mV peak at 14 dB
* (the decision point), scaled by +0.75 dB (run 1) and -0.75 dB (run 2). The pin amplitudes are
* calibrated first by a 2.44 GHz AC analysis of both paths, so the +-0.75 dB hold at the pins.
* Figures (readings are vdet's change from its zero-phase level, at the end of each phase):
*   v_zero (V)         vdet averaged over the last 20 ns of the zero phase
*   read_ref (mV)      vdet at the end of the reference phase less v_zero
*   read_inj (mV)      vdet at the end of the inject phase less v_zero, run 1 (+0.75 dB)
*   read_inj_low (mV)  the same, run 2 (-0.75 dB)
*   settle_us          run 1: time from the ref-to-inject step until vdet stays within 2% of the
*                      reading at the end of the inject phase
*   cmp_out_high       comparator output after 3 decisions, run 1 (1 expected)
*   cmp_out_low        the same, run 2 (0 expected)
*   vdiff_high_mv, vdiff_low_mv   vdet - vhold just before the first decision (DR9)
*   power_uw           supply power of injsw + detector + comparator, inject phase (run 1)
*   i_offset_ua        run 1: current the memory cancels at the end of the zero phase, less its
*                      design bias: V(sm)/5.2 kohm + V(s)/250 kohm - 12 uA (mismatch + systematic)
*   offset_before_mv   run 1: the offset current the memory absorbed, I_sig - I_rep, as the voltage
*                      it would put on vdet without cancellation: 4.07 x 250 kohm x
*                      (V(sm)/5.2 kohm + V(s)/250 kohm - 12 uA); 4.07 = 1 + C1/C2, 12 uA = I_B
* ibdet stand-in: a 20 uA NMOS-mirror sink (the bias block's output).

.param tcy=31.25n tr=100p rdrv=500
.param t0=20n tz1=270n th=707.5n ti=738.75n tc0=1176.25n
.param aref=0.02 ainj=0.05 gdb=0.75

vdd vdd 0 {vdd}
* the bias block's stand-in has its own supply, so i(vdd) is the test blocks' current alone
vbb vbb 0 {vdd}
iref vbb nref 20u
xnr nref nref 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xns ibdet nref 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* sequencer stand-ins
ven ens 0 dc 0 pwl(0 0 {t0} 0 {t0+tr} {vdd})
vz zs 0 dc 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {tz1} {vdd} {tz1+tr} 0)
vsr srs 0 dc 0 pwl(0 0 {tz1} 0 {tz1+tr} {vdd} {ti} {vdd} {ti+tr} 0)
vsi sis 0 dc 0 pwl(0 0 {ti} 0 {ti+tr} {vdd})
vh hs 0 pwl(0 0 {th} 0 {th+tr} {vdd})
vck cks 0 pulse(0 {vdd} {tc0+tcy/2} {tr} {tr} {tcy/2-tr} {tcy})
ren ens en {rdrv}
rz zs zero {rdrv}
rsr srs sel_ref {rdrv}
rsi sis sel_inj {rdrv}
rh hs hold {rdrv}
rck cks clk {rdrv}

* antenna: 50 ohm source, pin terminated by 50 ohm
vant asrc 0 sin(0 {aref} 2.44e9) ac 1
rant asrc ant 50
rterm ant 0 50
* LNA outputs: differential EMF ainj x 10^(gdb/20); ainj is set in .control so that at the pins
* |v(outp) - v(outn)| = 5 |v(ant)| (14 dB) before the +-0.75 dB offset
vop opsrc 0 sin(0.8 {ainj/2*pow(10,gdb/20)} 2.44e9) ac 0
rop opsrc outp 150
von onsrc 0 sin(0.8 {-ainj/2*pow(10,gdb/20)} 2.44e9) ac 0 180
ron onsrc outn 150
cnp outp 0 100f
cnn outn 0 100f

xsw ant outp outn sel_ref sel_inj inp_sw inn_sw vdd 0 botla_injsw
xdet inp_sw inn_sw en zero hold vdet vhold ibdet vdd 0 botla_det
xcmp vdet vhold clk en cmp vdd 0 botla_comp
* comparator output: the sequencer's flip-flop input (estimate)
ccmp cmp 0 5f

.control
set num_threads=1
* ---------------- calibration of the pin amplitudes at 2.44 GHz
op
let vddv = v(vdd)
alter ven dc = $&vddv
alter vz dc = $&vddv
alter vsr dc = $&vddv
ac lin 1 2.44e9 2.44e9
let kant = mag(v(ant))
set kantv = $&kant
alter vsr dc = 0
alter vsi dc = $&vddv
alter vant acmag = 0
alter vop acmag = 0.5
alter von acmag = 0.5
ac lin 1 2.44e9 2.44e9
let kinj = mag(v(outp) - v(outn))
let ainjv = 5*0.02*$kantv/kinj
echo "cal_ant_pin = $kantv"
echo "cal_inj_pin = $&kinj"
alterparam ainj = $&ainjv
reset
save v(vdet) v(vhold) v(cmp) v(xdet.s) v(xdet.sm) v(vdd) i(vdd)
* ---------------- run 1: inject +0.75 dB
tran 20p 1270n 0 20p
meas tran vz avg v(vdet) from=250n to=269n
meas tran vr avg v(vdet) from=687.5n to=706.5n
meas tran vi avg v(vdet) from=1156.25n to=1175.25n
meas tran vsz avg v(xdet.s) from=250n to=269n
meas tran vsmz avg v(xdet.sm) from=250n to=269n
let vdh_v = v(vdet) - v(vhold)
meas tran vdh find vdh_v at=1191n
meas tran cmph find v(cmp) at=1266n
let rr = 1000*(vr - vz)
let ri = 1000*(vi - vz)
* settling: last time vdet leaves the 2% band around its final reading
let tol = 0.02*abs(vi - vz)
let err = abs(v(vdet) - vi) - tol
meas tran tset when err=0 fall=last from=739n to=1175n
let settle = (tset - 738.75e-9)*1e6
let ioff = 1e6*(vsmz/5.2e3 + vsz/250e3 - 12e-6)
let obm = 1000*4.07*250e3*ioff*1e-6
meas tran idd avg i(vdd) from=740n to=1175n
let pwr = -1e6*idd*v(vdd)[0]
echo "v_zero = $&vz"
echo "read_ref = $&rr"
echo "read_inj = $&ri"
echo "settle_us = $&settle"
let vdhm = 1000*vdh
echo "vdiff_high_mv = $&vdhm"
let cmpo = floor(cmph/v(vdd)[0] + 0.5)
echo "cmp_out_high = $&cmpo"
echo "i_offset_ua = $&ioff"
echo "offset_before_mv = $&obm"
echo "power_uw = $&pwr"
* ---------------- run 2: inject -0.75 dB
alterparam gdb = -0.75
reset
tran 20p 1270n 0 20p
meas tran vz2 avg v(vdet) from=250n to=269n
meas tran vi2 avg v(vdet) from=1156.25n to=1175.25n
let vdl_v = v(vdet) - v(vhold)
meas tran vdl find vdl_v at=1191n
meas tran cmpl find v(cmp) at=1266n
let ri2 = 1000*(vi2 - vz2)
echo "read_inj_low = $&ri2"
let vdlm = 1000*vdl
echo "vdiff_low_mv = $&vdlm"
let cmpo2 = floor(cmpl/v(vdd)[0] + 0.5)
echo "cmp_out_low = $&cmpo2"
.endc
.end
