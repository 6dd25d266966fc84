comp_offset: input-referred offset, kickback and held-input step of the gain-test comparator
* botla_comp alone, clocked at 32 MHz as in the gain test (evaluates in the second half of each
* cycle, 100 ps edges through 500 ohm). Each input is driven as the detector drives it: a source
* through 10 kohm (the on-resistance of the hold or readout transmission gate and the OTA) onto the
* 0.25 pF unit cap (CH or CD). en rises at 10 ns; the latch starts defined (en = 0 forces out = 0).
* Run 1 (offset): inn fixed at the expected hold level, inp ramps slowly from -3 to +3 mV around
*   it in 3 us (96 decisions, 0.0625 mV apart). The offset is the differential input at the
*   evaluation after which out stays 1, taken halfway between that decision and the one before.
*   offset_signed_mv  signed offset (inp - inn at the switching point)
*   offset_mv         its magnitude
* Run 2 (kickback): both inputs from sources through 10 kohm onto 2 pF (the DR9 case), 1 mV
*   apart; the kick is the largest excursion of each input from its value before the clock edge,
*   during the twentieth evaluation (the inputs have settled from the enable step by then).
*   kick_mv           largest common kick on inp
*   kick_diff_mv      largest change of inp - inn (what reaches the decision)
* Run 3 (held input, R3): inn is held on its 0.25 pF cap by a transmission gate (kit devices) that
*   opens at 600 ns (the comparator enabled 590 ns before, as in the gain test's zero and reference
*   phases); 100 ns later inp steps up by 0.5 V (the inject reading of a part well above the
*   threshold); as in the gain test, the last decision comes 30 cycles after that step.
*   hold_step_mv      |change of inn| from 650 ns (the gate open and settled) to the last
*                     decision (1650 ns): the held reference's move caused by the comparator
* comp_error_mv: offset_mv + kick_diff_mv + hold_step_mv + 3 sigma of the mismatch offset, the
*   sigma by hand from the kit's Pelgrom coefficients (sigma Vt = A / sqrt(W L); A = 3.9 mV um
*   NMOS, 2.2 mV um PMOS), each pair's sigma times sqrt(2), referred to the input:
*     followers MFP/MFN 400u x 1u:            2.2 / 20.0 x 1.414          = 0.156 mV
*     first pair MA1/MA2 800u x 1u:           3.9 / 28.3 x 1.414          = 0.195 mV
*     follower sources MFTP/MFTN 32u x 4u:    2.2 / 11.3 = 0.194 mV x gm/I (10/V; 7.8/V at tt) x n Ut (35 mV)
*                                             x 1.414                     = 0.096 mV
*     second pair MB1/MB2 80u x 1u, over the first stage's gain of 6: 0.44 x 1.414 / 6 = 0.103 mV
*     first-stage loads RA1/RA2: their mismatch (rppd, 1 x 77 um) as a fraction of n Ut;
*                                not reckoned here: the fixed-seed samples (signoff --samples) hold it
*   sigma = sqrt(0.156^2 + 0.195^2 + 0.096^2 + 0.103^2) = 0.287 mV, 3 sigma = 0.86 mV.

.param vcm=0.40 tcy=31.25n tr=100p rdrv=500
.param ramp=1 cin=0.25p
.param hstep=0

vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 10n 0 {10n+tr} {vdd})
ren ens en {rdrv}
vck cks 0 pulse(0 {vdd} {tcy/2} {tr} {tr} {tcy/2-tr} {tcy})
rck cks clk {rdrv}
* inputs
vinn innsrc 0 {vcm}
rinn innsrc innsw 10k
* bench hold switch on inn (a transmission gate of kit devices): closed until 600 ns in run 3
vhg hg 0 pwl(0 {vdd} 600n {vdd} {600n+tr} {vdd*(1-hstep)})
vhgb hgb 0 pwl(0 0 600n 0 {600n+tr} {vdd*hstep})
xhn innsw hg inn 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xhp innsw hgb inn vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
cinn inn 0 {cin}
vinp inpsrc 0 pwl(0 {vcm-0.003*ramp+0.001*(1-ramp)} 700n {vcm-0.00160*ramp+0.001*(1-ramp)}
+ {700n+tr} {vcm-0.00160*ramp+0.001*(1-ramp)+0.5*hstep} 3u {vcm+0.003*ramp+0.001*(1-ramp)+0.5*hstep})
rinp inpsrc inp 10k
cinp inp 0 {cin}
xc inp inn clk en out vdd 0 botla_comp
* comparator output: the sequencer's flip-flop input (estimate)
cout out 0 5f

.control
set num_threads=1
save v(inp) v(inn) v(out) v(clk) v(vdd)
* ---------------- run 1: offset by a slow ramp
tran 50p 3u 0 50p
let vd = v(inp) - v(inn)
meas tran tsw when v(out)=0.6 rise=last
* the decision that switched started at the last rising clock edge before tsw
let tev = floor((tsw - 15.625e-9)/31.25e-9)*31.25e-9 + 15.625e-9
let tev1 = tev - 31.25e-9
meas tran vd0 find vd at=tev
meas tran vd1 find vd at=tev1
let osm = 1000*(vd0 + vd1)/2
let osa = abs(osm)
echo "offset_signed_mv = $&osm"
echo "offset_mv = $&osa"
set osav = $&osa
* ---------------- run 2: kickback on 2 pF sources
alterparam ramp = 0
alterparam cin = 2p
reset
* 5 ps steps: at 10 ps the extracted comparator's run stopped at a clock edge at tt and ss_cold
* ("timestep too small" under gear)
tran 5p 640n 0 5p
* twentieth evaluation: clock rises at 609.375 ns
meas tran vp0 find v(inp) at=609n
meas tran vpmax max v(inp) from=609.2n to=625n
meas tran vpmin min v(inp) from=609.2n to=625n
let vdk = v(inp) - v(inn)
meas tran vdk0 find vdk at=609n
meas tran vdkmax max vdk from=609.2n to=625n
meas tran vdkmin min vdk from=609.2n to=625n
let ka = abs(vpmax - vp0)
let kb = abs(vpmin - vp0)
let km = 1000*(ka + kb + abs(ka - kb))/2
let kc = abs(vdkmax - vdk0)
let ke = abs(vdkmin - vdk0)
let kd = 1000*(kc + ke + abs(kc - ke))/2
echo "kick_mv = $&km"
echo "kick_diff_mv = $&kd"
set kdv = $&kd
* ---------------- run 3: the held input while the other input steps by 0.5 V
alterparam cin = 0.25p
alterparam hstep = 1
reset
tran 20p 1700n 0 20p
meas tran vh0 find v(inn) at=650n
* last decision: the clock rises at 1640.625 ns; read inn after it has resolved
meas tran vh1 find v(inn) at=1650n
meas tran cmp3 find v(out) at=1665n
let hs = 1000*abs(vh1 - vh0)
echo "hold_step_mv = $&hs"
let cmpo3 = floor(cmp3/v(vdd)[0] + 0.5)
echo "cmp_out_step = $&cmpo3"
* 0.86 mV: 3 sigma of the mismatch offset by hand (header)
let cerr = $osav + $kdv + hs + 0.86
echo "comp_error_mv = $&cerr"
.endc
.end
