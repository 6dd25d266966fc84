comp_offset: input-referred offset and kickback of the gain-test comparator
* botla_comp alone, clocked at 32 MHz as in the gain test (evaluates in the second half of each
* cycle, 100 ps edges through 500 ohm). Each input is driven as the detector drives it: a source
* through 10 kohm (the on-resistance of the hold or dummy switch and the OTA) onto the 0.25 pF
* unit cap (CH or CD). The latch starts defined: en = 0 for the first 10 ns forces out = 0.
* Run 1 (offset): inn fixed at the expected hold level, inp ramps slowly from -3 to +3 mV around
*   it in 3 us (96 decisions, 0.0625 mV apart). The offset is the differential input at the
*   evaluation after which out stays 1, taken halfway between that decision and the one before.
*   offset_signed_mv  signed offset (inp - inn at the switching point)
*   offset_mv         its magnitude
* Run 2 (kickback): both inputs from sources through 10 kohm onto 2 pF (the DR9 case), 1 mV
*   apart; the kick is the largest excursion of each input from its value before the clock edge,
*   during the fourth evaluation.
*   kick_mv           largest common kick on inp
*   kick_diff_mv      largest change of inp - inn (what reaches the decision)

.param vcm=0.40 tcy=31.25n tr=100p rdrv=500
.param ramp=1 cin=0.25p

vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 10n 0 {10n+tr} {vdd})
ren ens en {rdrv}
vck cks 0 pulse(0 {vdd} {tcy/2} {tr} {tr} {tcy/2-tr} {tcy})
rck cks clk {rdrv}
* inputs
vinn innsrc 0 {vcm}
rinn innsrc inn 10k
cinn inn 0 {cin}
vinp inpsrc 0 pwl(0 {vcm-0.003*ramp+0.001*(1-ramp)} 3u {vcm+0.003*ramp+0.001*(1-ramp)})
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
* ---------------- run 2: kickback on 2 pF sources
alterparam ramp = 0
alterparam cin = 2p
reset
tran 10p 140n 0 10p
* fourth evaluation: clock rises at 109.375 ns
meas tran vp0 find v(inp) at=109n
meas tran vpmax max v(inp) from=109.2n to=125n
meas tran vpmin min v(inp) from=109.2n to=125n
let vdk = v(inp) - v(inn)
meas tran vdk0 find vdk at=109n
meas tran vdkmax max vdk from=109.2n to=125n
meas tran vdkmin min vdk from=109.2n to=125n
let ka = abs(vpmax - vp0)
let kb = abs(vpmin - vp0)
let km = 1000*(ka + kb + abs(ka - kb))/2
let kc = abs(vdkmax - vdk0)
let ke = abs(vdkmin - vdk0)
let kd = 1000*(kc + ke + abs(kc - ke))/2
echo "kick_mv = $&km"
echo "kick_diff_mv = $&kd"
.endc
.end
