* Stand-in for botla_bias in benches/bias_dc.sp (tests/test_bias_dc.tcl): ideal elements only,
* with answers known by hand. Not a circuit of the product.
*
* en is 0 V until 1 us, then 1.2 V (the bench's step, 100 ps edge; nothing here loads en).
* Supply: Gdd draws 200/1.2 uA per volt of en from vdd to vss: idd_ua = 200 once en is up, and
*   0 before (idd_off_ua = 0).
* vg: 0.5 en through an RC of tau = 100 kohm x 2 pF = 200 ns, buffered by Evg, so the bench's
*   centre-tap MIM on vg changes nothing: vg_v = 0.600 and vg stays within 1% of it from
*   tau ln(100) = 0.9210 us after the edge (+0.00005 us for half the edge): wake_us = 0.921,
*   to within the bench's 5 ns steps.
* vcas = 0.9 vdd = 1.080 V (vcas_v).
* ibdet: Gib sinks 25/1.2 uA per volt of en from ibdet to vss, which only the bench's diode load
*   feeds: ibdet_ua = 25 (not the design's 20 uA, so a constant copied into the bench fails).
.subckt botla_bias en vdd vss vg vcas ibdet
Gdd vdd vss en vss 166.66667u
Evgi a vss en vss 0.5
Rt a b 100k
Ct b vss 2p
Evg vg vss b vss 1
Evc vcas vss vdd vss 0.9
Gib ibdet vss en vss 20.833333u
.ends
