* Stand-in for botla_balun in benches/balun.sp (tests/test_benches.tcl): standin_balun_a.spice with
* the two secondary halves' roles swapped and other Q values, so that every order is the other way:
* |V(s4)| > |V(s3)|, phase under 180 degrees, least Q on L4, greatest on L3. Ideal L, K, R only,
* with answers known by hand. Not the product's balun model.
*
* L2 = 7.76 nH (p1-p2), L3 = 7.50 nH (s3-ct), L4 = 7.70 nH (ct-s4); k0 = 0.60 (L2-L3),
* k1 = 0.65 (L2-L4), k2 = 0.75 (L3-L4); R = w0 L / Q at w0 = 2 pi 2.44 GHz for Q2 = 10.5,
* Q3 = 11, Q4 = 9.5. ct to sub through 1 uohm.
* Winding Q (one winding driven, every other terminal open): Q = wL / R: q_l2 = 10.5, q_l3 = 11,
*   q_l4 = 9.5, q_min = 9.5 (L4), q_max = 11 (L3).
* Fitted values: k0 = 0.60, k1 = 0.65, k2 = 0.75; l2_nh = 7.76, l3_nh = 7.50, l4_nh = 7.70.
* Loaded transfer: the meshes of standin_balun_a.spice, at 2.40, 2.44, 2.48 GHz:
*     vplus_mag  = 0.774038, 0.781977, 0.790167
*     vminus_mag = 0.824235, 0.831815, 0.839629
*     phase_deg  = 179.9328, 179.9198, 179.9061 (raw difference -180.07 ... -180.09)
*   Zin(p1) = 24.8041 + j159.1318 ohm at 2.44 GHz: ctune_ideal_ff = 409.896.
* With the bench's cap_cmim (344.434 fF, 55 mohm): Zin(ant) = 24.8591 - j30.2456 ohm at 2.44 GHz;
*   s11_db = -5.0258, -6.2471, -7.7835; pin_gate_db = 14.9573, 16.4416, 17.8418.
.subckt botla_balun p1 p2 s3 s4 ct sub
L2 p1 m2 7.76n
R2 m2 p2 11.330318
R3 s3 m3 10.452936
L3 m3 ct 7.50n
L4 ct m4 7.70n
R4 m4 s4 12.426156
K0 L2 L3 0.60
K1 L2 L4 0.65
K2 L3 L4 0.75
Rct ct sub 1u
.ends botla_balun
