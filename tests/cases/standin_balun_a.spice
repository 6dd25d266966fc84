* Stand-in for botla_balun in benches/balun.sp (tests/test_benches.tcl): three coupled windings with
* series resistance and nothing else, the centre tap tied to sub. Ideal L, K, R only, with answers
* known by hand. Not the product's balun model.
*
* L2 = 7.76 nH (p1-p2), L3 = 7.70 nH (s3-ct), L4 = 7.50 nH (ct-s4); k0 = 0.65 (L2-L3),
* k1 = 0.60 (L2-L4), k2 = 0.75 (L3-L4); R = w0 L / Q at w0 = 2 pi 2.44 GHz for Q2 = 9, Q3 = 10,
* Q4 = 11. ct to sub through 1 uohm.
* Winding Q (one winding driven, every other terminal open, so no other winding carries current):
*   Z = R + jwL, Q = wL / R: q_l2 = 9, q_l3 = 10, q_l4 = 11, q_min = 9 (L2), q_max = 11 (L4).
* Fitted values: k0 = 0.65, k1 = 0.60, k2 = 0.75 (M / sqrt(La Lb)); l2_nh = 7.76, l3_nh = 7.70,
*   l4_nh = 7.50.
* Loaded transfer (p1 driven, p2 = sub = ct = 0, each secondary half into ZL = 70 ohm + 146 fF):
*   meshes I2 (p1 to p2), I3 (s3 to ct), I4 (ct to s4), V1 = V(p1):
*     V1 = (R2 + jwL2) I2 + jwM0 I3 + jwM1 I4
*     0  = jwM0 I2 + (ZL + R3 + jwL3) I3 + jwM2 I4
*     0  = jwM1 I2 + jwM2 I3 + (ZL + R4 + jwL4) I4
*   V(s3) = -ZL I3, V(s4) = ZL I4; solved at 2.40, 2.44, 2.48 GHz:
*     vplus_mag  = |V(s3) / V1| = 0.822987, 0.830573, 0.838391
*     vminus_mag = |V(s4) / V1| = 0.772661, 0.780596, 0.788779
*     phase_deg  = phase(V(s3)) - phase(V(s4)) in 0..360 = 180.1467, 180.1610, 180.1761
*       (the raw difference is +180.15 at 2.40 GHz and -179.84 at 2.44 GHz: the fold meets both)
*   Zin(p1) = V1 / I2 = 26.6489 + j159.1646 ohm at 2.44 GHz: ctune_ideal_ff = 1 / (w0 159.1646) = 409.811.
* With the bench's cap_cmim 15.1 um x 15.1 um at the pin (1.5 fF/um^2 x 228.01 um^2 + 0.04 fF/um x
*   60.4 um = 344.434 fF, 55 mohm in series): Zin(ant) = 26.7039 - j30.2128 ohm at 2.44 GHz;
*   s11_db = -5.3962, -6.6925, -8.3368; pin_gate_db = 14.7730, 16.1888, 17.5018.
.subckt botla_balun p1 p2 s3 s4 ct sub
L2 p1 m2 7.76n
R2 m2 p2 13.218705
R3 s3 m3 11.804849
L3 m3 ct 7.70n
L4 ct m4 7.50n
R4 m4 s4 10.452936
K0 L2 L3 0.65
K1 L2 L4 0.60
K2 L3 L4 0.75
Rct ct sub 1u
.ends botla_balun
