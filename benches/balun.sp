BOTLA botla_balun bench: loaded half-winding transfer, winding Q, series tuning at the antenna pin
* The balun model alone (rows balun_vplus, balun_vminus, balun_phase, balun_q_min, balun_q_max, at tt).
* x1  transfer: p1 driven from a 50 ohm source, p2 and sub at ground, each secondary half loaded by
*     70 ohm in series with 146 fF to ground (the LNA input), centre tap open.
* x2, x3, x4  one winding each, driven by a 1 A AC current into its high end with its low end at
*     ground (p2 for L2, ct for L3 and L4), every other terminal open: Z = V / 1 A, Q = Im Z / Re Z.
* x5  the same loads, 50 ohm source, series cap_cmim ctune at the antenna pin: the suggested tuning.
* Rdc*: 1 Gohm DC references for nodes that are open in AC (no effect at 2.4 GHz: |Z| < 1 kohm).

* ---- x1: loaded transfer
vs1 src1 0 dc 0 ac 1
rs1 src1 p1a 50
x1 p1a 0 s3a s4a cta 0 botla_balun
rl3a s3a n3a 70
cl3a n3a 0 146f
rl4a s4a n4a 70
cl4a n4a 0 146f
rdca cta 0 1g

* ---- x2: L2 alone
i2 0 p1b dc 0 ac 1
x2 p1b 0 s3b s4b ctb 0 botla_balun
rdcb ctb 0 1g

* ---- x3: L3 alone
i3 0 s3c dc 0 ac 1
x3 p1c p2c s3c s4c 0 0 botla_balun
rdcc p2c 0 1g

* ---- x4: L4 alone
i4 0 s4d dc 0 ac 1
x4 p1d p2d s3d s4d 0 0 botla_balun
rdcd p2d 0 1g

* ---- x5: antenna pin, series ctune (cap_cmim 15.1 um x 15.1 um, about 344 fF), balun, loads
vs5 src5 0 dc 0 ac 1
rs5 src5 ant 50
xct ant p1e cap_cmim w=15.1e-6 l=15.1e-6 m=1
x5 p1e 0 s3e s4e cte 0 botla_balun
rl3e s3e n3e 70
cl3e n3e 0 146f
rl4e s4e n4e 70
cl4e n4e 0 146f
rdce cte 0 1g

.save v(src1) v(p1a) v(s3a) v(s4a) v(p1b) v(s3c) v(s4d) v(src5) v(ant) v(s3e) v(s4e)

.control
set num_threads=1
* 2.40, 2.44 and 2.48 GHz exactly
ac lin 3 2.40e9 2.48e9
let vp = mag(v(s3a) / v(p1a))
let vm = mag(v(s4a) / v(p1a))
let phr = (180 / pi) * (ph(v(s3a)) - ph(v(s4a)))
let phd = phr - 360 * floor(phr / 360)
let vp_0 = vp[0]
echo "vplus_mag = $&vp_0"
let vp_1 = vp[1]
echo "vplus_mag = $&vp_1"
let vp_2 = vp[2]
echo "vplus_mag = $&vp_2"
let vm_0 = vm[0]
echo "vminus_mag = $&vm_0"
let vm_1 = vm[1]
echo "vminus_mag = $&vm_1"
let vm_2 = vm[2]
echo "vminus_mag = $&vm_2"
let phd_0 = phd[0]
echo "phase_deg = $&phd_0"
let phd_1 = phd[1]
echo "phase_deg = $&phd_1"
let phd_2 = phd[2]
echo "phase_deg = $&phd_2"
* winding Q at 2.44 GHz (index 1), each winding alone
let z2 = v(p1b)
let z3 = v(s3c)
let z4 = v(s4d)
let q2 = imag(z2[1]) / real(z2[1])
let q3 = imag(z3[1]) / real(z3[1])
let q4 = imag(z4[1]) / real(z4[1])
let qa = (q2 + q3 - abs(q2 - q3)) / 2
let qmin = (qa + q4 - abs(qa - q4)) / 2
let qb = (q2 + q3 + abs(q2 - q3)) / 2
let qmax = (qb + q4 + abs(qb - q4)) / 2
echo "q_min = $&qmin"
echo "q_max = $&qmax"
echo "q_l2 = $&q2"
echo "q_l3 = $&q3"
echo "q_l4 = $&q4"
* primary input impedance with the load, no tuning (x1), at 2.44 GHz
let zp = v(p1a) / ((v(src1) - v(p1a)) / 50)
let zp_re = real(zp[1])
let zp_im = imag(zp[1])
let ctune_ff = 1e15 / (2 * pi * 2.44e9 * zp_im)
echo "zin_p1_re_ohm = $&zp_re"
echo "zin_p1_im_ohm = $&zp_im"
echo "ctune_ideal_ff = $&ctune_ff"
* with the cap_cmim at the pin (x5): pin-to-gate gain and S11 at each frequency
let gpin = db(mag(v(s3e) - v(s4e)) / mag(v(ant)))
let za = v(ant) / ((v(src5) - v(ant)) / 50)
let s11 = db(mag((za - 50) / (za + 50)))
let za_re = real(za)
let za_im = imag(za)
let gpin_0 = gpin[0]
echo "pin_gate_db = $&gpin_0"
let gpin_1 = gpin[1]
echo "pin_gate_db = $&gpin_1"
let gpin_2 = gpin[2]
echo "pin_gate_db = $&gpin_2"
let s11_0 = s11[0]
echo "s11_db = $&s11_0"
let s11_1 = s11[1]
echo "s11_db = $&s11_1"
let s11_2 = s11[2]
echo "s11_db = $&s11_2"
let za_re_1 = za_re[1]
echo "zin_ant_re_ohm = $&za_re_1"
let za_im_1 = za_im[1]
echo "zin_ant_im_ohm = $&za_im_1"
* the model's fitted values
* ngspice reports a coupling's mutual inductance M: k = M / sqrt(La Lb)
let l2h = @l.x1.l2[inductance]
let l3h = @l.x1.l3[inductance]
let l4h = @l.x1.l4[inductance]
let k0 = @k.x1.k0[coefficient] / sqrt(l2h * l3h)
let k1 = @k.x1.k1[coefficient] / sqrt(l2h * l4h)
let k2 = @k.x1.k2[coefficient] / sqrt(l3h * l4h)
let l2n = l2h * 1e9
let l3n = l3h * 1e9
let l4n = l4h * 1e9
echo "k0 = $&k0"
echo "k1 = $&k1"
echo "k2 = $&k2"
echo "l2_nh = $&l2n"
echo "l3_nh = $&l3n"
echo "l4_nh = $&l4n"
.endc
.end
