det_headroom: the detector's saturation margins in its zero phase, on the chip's own bias
* The whole chip (spice/botla.spice): the receiver on (rx_en = vdd), so the detector's ibdet is the
* bias block's own at this corner (it copies the LNA's constant-gm current: about 0.71 of its tt
* value at ss_cold), and the gain test held in its zero phase: det_en = zero = vdd, sel_ref =
* sel_inj = hold = cmp_clk = 0; antenna pin at 0 V through 50 ohm, each LNA output 100 fF. The
* operating point is the zero phase's settled state (the memory is diode-connected, the SC stage
* reset), the state from which both readings start. It is reached by continuation: the operating
* point in receive mode (det_en = zero = 0), then a DC sweep of det_en and zero together from 0 to
* vdd, each point starting from the one before; the margins are read at the last point. (A direct
* operating point in the zero phase needs ngspice's transient fallback at ss_cold, whose figures
* count nowhere.)
* Figures:
*   headroom_mv    least Vds - Vdsat (the model's vsat, magnitude convention for PMOS) over the
*                  detector's signal-path devices: square-law pairs MS1 MS2 MR1 MR2, their
*                  regulated cascodes MCS MCR with boosters MBS MBR and booster loads MBSL MBRL,
*                  PMOS mirror MP1 MP1C MP2 MP2C, bias source MPB MPBC, memory MM, and the SC
*                  stage's OTA MAT MA1 MA2 MAN1 MAN2
*   s_yr_mv        V(s) - V(yr): the drain-source voltage across the replica cascode MCR
*   v_s, v_yr      the two nodes (V)
*   worst          index of the device with the least margin, in the order listed above (1-based)

.include ../spice/botla.spice

Vdd vdd 0 {vdd}
Rant ant 0 50
Vden den 0 0
Xchip ant outp outn vdd den den 0 0 0 0 cmp vdd 0 botla
Cnp outp 0 100f
Cnn outn 0 100f

.control
set num_threads=1
op
let vddv = v(vdd)
set vddval = $&vddv
dc Vden 0 $vddval 0.01
let npt = length(v(den))
let last = npt - 1
let vdone = v(den)[last]
if vdone < $vddval - 0.005
  echo "det_headroom: the sweep stopped at det_en = $&vdone V"
  quit 1
end
let v_s = v(xchip.xdet.s)[last]
let v_yr = v(xchip.xdet.yr)[last]
let syr = 1000*(v_s - v_yr)
* every device's vsat, in the order of the header
let hr = vector(22)
let hr[0] = @n.xchip.xdet.xms1.nsg13_lv_nmos[vsat]
let hr[1] = @n.xchip.xdet.xms2.nsg13_lv_nmos[vsat]
let hr[2] = @n.xchip.xdet.xmr1.nsg13_lv_nmos[vsat]
let hr[3] = @n.xchip.xdet.xmr2.nsg13_lv_nmos[vsat]
let hr[4] = @n.xchip.xdet.xmcs.nsg13_lv_nmos[vsat]
let hr[5] = @n.xchip.xdet.xmcr.nsg13_lv_nmos[vsat]
let hr[6] = @n.xchip.xdet.xmbs.nsg13_lv_nmos[vsat]
let hr[7] = @n.xchip.xdet.xmbr.nsg13_lv_nmos[vsat]
let hr[8] = @n.xchip.xdet.xmbsl.nsg13_lv_pmos[vsat]
let hr[9] = @n.xchip.xdet.xmbrl.nsg13_lv_pmos[vsat]
let hr[10] = @n.xchip.xdet.xmp1.nsg13_lv_pmos[vsat]
let hr[11] = @n.xchip.xdet.xmp1c.nsg13_lv_pmos[vsat]
let hr[12] = @n.xchip.xdet.xmp2.nsg13_lv_pmos[vsat]
let hr[13] = @n.xchip.xdet.xmp2c.nsg13_lv_pmos[vsat]
let hr[14] = @n.xchip.xdet.xmpb.nsg13_lv_pmos[vsat]
let hr[15] = @n.xchip.xdet.xmpbc.nsg13_lv_pmos[vsat]
let hr[16] = @n.xchip.xdet.xmm.nsg13_lv_nmos[vsat]
let hr[17] = @n.xchip.xdet.xmat.nsg13_lv_pmos[vsat]
let hr[18] = @n.xchip.xdet.xma1.nsg13_lv_pmos[vsat]
let hr[19] = @n.xchip.xdet.xma2.nsg13_lv_pmos[vsat]
let hr[20] = @n.xchip.xdet.xman1.nsg13_lv_nmos[vsat]
let hr[21] = @n.xchip.xdet.xman2.nsg13_lv_nmos[vsat]
let hmin = vecmin(hr)
let hmv = 1000*hmin
let k = 0
let worst = 0
while k < 22
  if hr[k] = hmin
    let worst = k + 1
  end
  let k = k + 1
end
echo "headroom_mv = $&hmv"
echo "s_yr_mv = $&syr"
echo "v_s = $&v_s"
echo "v_yr = $&v_yr"
echo "worst = $&worst"
.endc
.end
