det_read: detector readings, settling and the comparator's decision through one gain-test sequence
* The injection switch, detector and comparator in a transient driven by stand-ins for the
* sequencer's outputs (PWL, 100 ps edges, through 500 ohm as a standard-cell buffer would drive).
* Sequence at 32 MHz (31.25 ns), as rtl/botla_seq.sv runs it but with an 8-cycle zero phase (the
* sequencer's is 12, for the chip's own bias at ss_cold; the stand-in bias here starts at once),
* compressed only at the start (20 ns idle):
*   0      - 20 ns      receive state: det_en = zero = sel_ref = sel_inj = hold = cmp_clk = 0
*   20     - 270 ns     det_en = 1, zero = 1 (8 cycles); hold = 1 from 238.75 ns (the last one)
*   270    - 582.5 ns   sel_ref = 1, zero = 0, hold = 1: vhold keeps the zero level plus the
*                       detector's margin kick; presence samples at 4 cycles from 457.5 ns
*   582.5  - 707.5 ns   hold = 0, vhold tracks the reference reading (4 cycles)
*   707.5  - 738.75 ns  hold = 1 (1 cycle, sel_ref still 1)
*   738.75 - 1113.75 ns sel_ref = 0, sel_inj = 1 (12 cycles)
*   1113.75 ns on       comparator samples: cmp_clk = 1 in the second half of each cycle (3 shown)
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
*   margin_mv          vhold's step when zero falls with hold = 1 (the no-tone margin, run 1)
*   pre_mv             vdet - vhold before the first presence sample, run 1 (the reference
*                      reading less the margin: must be positive)
*   pre_notone_mv      the same with no tone at all (run 3): must be negative
*   cmp_pre, cmp_pre_notone   comparator output after the 4 presence samples, runs 1 and 3
*   power_uw           supply power of injsw + detector + comparator, inject phase (run 1)
*   i_offset_ua        run 1: current the memory cancels at the end of the zero phase, less its
*                      design bias: V(sm)/4.1 kohm + V(s)/250 kohm - 12 uA, i.e. I_sig - I_rep
*                      (mismatch and systematic; 4.1 kohm = RSM, 250 kohm = RL, 12 uA = I_B)
*   offset_before_mv   run 1: that current as the voltage it would put on vdet without the
*                      cancellation: i_offset x 250 kohm x the run's own gain from s to vdet
*                      (reference reading at vdet over the same reading at s)
* ibdet stand-in: a 20 uA NMOS-mirror sink (the bias block's output).

.param tcy=31.25n tr=100p rdrv=500
.param t0=20n tz1=270n th0=238.75n th1=582.5n th=707.5n ti=738.75n tc0=1113.75n tp0=457.5n
.param aref=0.02 ainj=0.05 gdb=0.75 tone=1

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
vh hs 0 pwl(0 0 {th0} 0 {th0+tr} {vdd} {th1} {vdd} {th1+tr} 0 {th} 0 {th+tr} {vdd})
* comparator clock: 4 presence samples (cycles from 457.5 ns), then the decisions from 1113.75 ns
vck cks 0 pwl(0 0
+ {tp0+tcy/2} 0 {tp0+tcy/2+tr} {vdd} {tp0+tcy} {vdd} {tp0+tcy+tr} 0
+ {tp0+1.5*tcy} 0 {tp0+1.5*tcy+tr} {vdd} {tp0+2*tcy} {vdd} {tp0+2*tcy+tr} 0
+ {tp0+2.5*tcy} 0 {tp0+2.5*tcy+tr} {vdd} {tp0+3*tcy} {vdd} {tp0+3*tcy+tr} 0
+ {tp0+3.5*tcy} 0 {tp0+3.5*tcy+tr} {vdd} {tp0+4*tcy} {vdd} {tp0+4*tcy+tr} 0
+ {tc0+tcy/2} 0 {tc0+tcy/2+tr} {vdd} {tc0+tcy} {vdd} {tc0+tcy+tr} 0
+ {tc0+1.5*tcy} 0 {tc0+1.5*tcy+tr} {vdd} {tc0+2*tcy} {vdd} {tc0+2*tcy+tr} 0
+ {tc0+2.5*tcy} 0 {tc0+2.5*tcy+tr} {vdd} {tc0+3*tcy} {vdd} {tc0+3*tcy+tr} 0)
ren ens en {rdrv}
rz zs zero {rdrv}
rsr srs sel_ref {rdrv}
rsi sis sel_inj {rdrv}
rh hs hold {rdrv}
rck cks clk {rdrv}

* antenna: 50 ohm source, pin terminated by 50 ohm
vant asrc 0 sin(0 {aref*tone} 2.44e9) ac 1
rant asrc ant 50
rterm ant 0 50
* LNA outputs: differential EMF ainj x 10^(gdb/20); ainj is set in .control so that at the pins
* |v(outp) - v(outn)| = 5 |v(ant)| (14 dB) before the +-0.75 dB offset
vop opsrc 0 sin(0.8 {tone*ainj/2*pow(10,gdb/20)} 2.44e9) ac 0
rop opsrc outp 150
von onsrc 0 sin(0.8 {-tone*ainj/2*pow(10,gdb/20)} 2.44e9) ac 0 180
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
set vddval = $&vddv
alter ven dc = $vddval
alter vz dc = $vddval
alter vsr dc = $vddval
ac lin 1 2.44e9 2.44e9
let kant = mag(v(ant))
set kantv = $&kant
alter vsr dc = 0
alter vsi dc = $vddval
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
tran 20p 1210n 0 20p
meas tran vz avg v(vdet) from=250n to=269n
meas tran vr avg v(vdet) from=687.5n to=706.5n
meas tran vi avg v(vdet) from=1093.75n to=1112.75n
meas tran vsz avg v(xdet.s) from=250n to=269n
meas tran vsmz avg v(xdet.sm) from=250n to=269n
meas tran vsr avg v(xdet.s) from=687.5n to=706.5n
meas tran vhk0 find v(vhold) at=268n
meas tran vhk1 find v(vhold) at=300n
let vdh_v = v(vdet) - v(vhold)
meas tran vpre find vdh_v at=472.5n
meas tran cmpp find v(cmp) at=580n
meas tran vdh find vdh_v at=1128.5n
meas tran cmph find v(cmp) at=1205n
let rr = 1000*(vr - vz)
let ri = 1000*(vi - vz)
* settling: last time vdet leaves the 2% band around its final reading
let tol = 0.02*abs(vi - vz)
let err = abs(v(vdet) - vi) - tol
meas tran tset when err=0 fall=last from=739n to=1112.75n
let settle = (tset - 738.75e-9)*1e6
let gsv = (vr - vz)/(vsr - vsz)
let ioff = 1e6*(vsmz/4.1e3 + vsz/250e3 - 12e-6)
let obm = 1000*gsv*250e3*ioff*1e-6
meas tran idd avg i(vdd) from=740n to=1112.75n
let pwr = -1e6*idd*v(vdd)[0]
echo "v_zero = $&vz"
echo "read_ref = $&rr"
echo "read_inj = $&ri"
echo "settle_us = $&settle"
let vdhm = 1000*vdh
echo "vdiff_high_mv = $&vdhm"
let cmpo = floor(cmph/v(vdd)[0] + 0.5)
echo "cmp_out_high = $&cmpo"
let mk = 1000*(vhk1 - vhk0)
echo "margin_mv = $&mk"
let prem = 1000*vpre
echo "pre_mv = $&prem"
let cmppo = floor(cmpp/v(vdd)[0] + 0.5)
echo "cmp_pre = $&cmppo"
echo "gain_s_vdet = $&gsv"
echo "i_offset_ua = $&ioff"
echo "offset_before_mv = $&obm"
echo "power_uw = $&pwr"
* ---------------- run 2: inject -0.75 dB
alterparam gdb = -0.75
reset
tran 20p 1210n 0 20p
meas tran vz2 avg v(vdet) from=250n to=269n
meas tran vi2 avg v(vdet) from=1093.75n to=1112.75n
let vdl_v = v(vdet) - v(vhold)
meas tran vdl find vdl_v at=1128.5n
meas tran cmpl find v(cmp) at=1205n
let ri2 = 1000*(vi2 - vz2)
echo "read_inj_low = $&ri2"
let vdlm = 1000*vdl
echo "vdiff_low_mv = $&vdlm"
let cmpo2 = floor(cmpl/v(vdd)[0] + 0.5)
echo "cmp_out_low = $&cmpo2"
* ---------------- run 3: no tone (presence check only)
alterparam tone = 0
reset
tran 20p 600n 0 20p
let vdn_v = v(vdet) - v(vhold)
meas tran vpren find vdn_v at=472.5n
meas tran cmppn find v(cmp) at=580n
let pren = 1000*vpren
echo "pre_notone_mv = $&pren"
let cmppn2 = floor(cmppn/v(vdd)[0] + 0.5)
echo "cmp_pre_notone = $&cmppn2"
.endc
.end
