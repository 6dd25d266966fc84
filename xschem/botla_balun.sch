v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -900 0 0 {name=p_p1 lab=p1}
C {iopin.sym} -1400 -870 0 0 {name=p_p2 lab=p2}
C {iopin.sym} -1400 -840 0 0 {name=p_s3 lab=s3}
C {iopin.sym} -1400 -810 0 0 {name=p_s4 lab=s4}
C {iopin.sym} -1400 -780 0 0 {name=p_ct lab=ct}
C {iopin.sym} -1400 -750 0 0 {name=p_sub lab=sub}
C {ind.sym} -1400 -560 0 0 {name=L2 value=7.76n m=1}
C {lab_pin.sym} -1400 -590 0 1 {name=l1 sig_type=std_logic lab=p1}
C {lab_pin.sym} -1400 -530 0 1 {name=l2 sig_type=std_logic lab=m2}
T {L2 7.76 nH primary (4 turns): sets the match;} -1380 -588 0 0 0.18 0.18 {}
T {Re Zin = 45 ohm loaded, Zin = 45.0 + j189 ohm} -1380 -575 0 0 0.18 0.18 {}
T {at 2.44 GHz, ctune about 345 fF} -1380 -562 0 0 0.18 0.18 {}
C {res.sym} -1400 -440 0 0 {name=R2 value="8.68 tc1=3.8e-3" m=1}
C {lab_pin.sym} -1400 -470 0 1 {name=l3 sig_type=std_logic lab=m2}
C {lab_pin.sym} -1400 -410 0 1 {name=l4 sig_type=std_logic lab=p2}
T {R2 8.68 ohm: Q(L2) = 10.0 at its terminals} -1380 -468 0 0 0.18 0.18 {}
T {(wL2/10 = 11.9 ohm less the p1 substrate loss);} -1380 -455 0 0 0.18 0.18 {}
T {tc1 = TopMetal2 TC1RSTM2 3800 ppm/K} -1380 -442 0 0 0.18 0.18 {}
C {res.sym} -980 -560 0 0 {name=R3 value="6.44 tc1=3.8e-3" m=1}
C {lab_pin.sym} -980 -590 0 1 {name=l5 sig_type=std_logic lab=s3}
C {lab_pin.sym} -980 -530 0 1 {name=l6 sig_type=std_logic lab=m3}
T {R3 6.44 ohm: Q(L3) = 10.0 at its terminals} -960 -588 0 0 0.18 0.18 {}
T {(wL3/10 = 11.8 ohm less the lossy s3} -960 -575 0 0 0.18 0.18 {}
T {substrate path Cox_s3); tc1 3800 ppm/K} -960 -562 0 0 0.18 0.18 {}
C {ind.sym} -980 -440 0 0 {name=L3 value=7.70n m=1}
C {lab_pin.sym} -980 -470 0 1 {name=l7 sig_type=std_logic lab=m3}
C {lab_pin.sym} -980 -410 0 1 {name=l8 sig_type=std_logic lab=ct}
T {L3 7.70 nH half secondary s3-ct: sets} -960 -468 0 0 0.18 0.18 {}
T {|V3/V1| = 0.89 with 70 ohm + 146 fF a half} -960 -455 0 0 0.18 0.18 {}
C {ind.sym} -980 -320 0 0 {name=L4 value=7.70n m=1}
C {lab_pin.sym} -980 -350 0 1 {name=l9 sig_type=std_logic lab=ct}
C {lab_pin.sym} -980 -290 0 1 {name=l10 sig_type=std_logic lab=m4}
T {L4 7.70 nH = L3: the centre tap halves} -960 -348 0 0 0.18 0.18 {}
T {the 11 turns (middle of the third layer)} -960 -335 0 0 0.18 0.18 {}
C {res.sym} -980 -200 0 0 {name=R4 value="8.12 tc1=3.8e-3" m=1}
C {lab_pin.sym} -980 -230 0 1 {name=l11 sig_type=std_logic lab=m4}
C {lab_pin.sym} -980 -170 0 1 {name=l12 sig_type=std_logic lab=s4}
T {R4 8.12 ohm: Q(L4) = 10.0 at its terminals} -960 -228 0 0 0.18 0.18 {}
T {(wL4/10 = 11.8 ohm less the s4 substrate} -960 -215 0 0 0.18 0.18 {}
T {loss); tc1 3800 ppm/K} -960 -202 0 0 0.18 0.18 {}
C {k.sym} -560 -560 0 0 {name=K0 K=0.65 L1=L2 L2=L3}
T {k0 L2-L3 0.65: the paper's coupling, about 0.65} -520 -580 0 0 0.18 0.18 {}
C {k.sym} -560 -420 0 0 {name=K1 K=0.65 L1=L2 L2=L4}
T {k1 L2-L4 = k0: both halves see the primary alike} -520 -440 0 0 0.18 0.18 {}
C {k.sym} -560 -280 0 0 {name=K2 K=0.75 L1=L3 L2=L4}
T {k2 L3-L4 0.75: two halves of one winding, stacked on one footprint} -520 -300 0 0 0.18 0.18 {}
C {capa.sym} -40 -560 0 0 {name=CC3 value=10f m=1}
C {lab_pin.sym} -40 -590 0 1 {name=l13 sig_type=std_logic lab=p1}
C {lab_pin.sym} -40 -530 0 1 {name=l14 sig_type=std_logic lab=s3}
T {CC3 10 fF p1-s3: inter-winding C,} -20 -588 0 0 0.18 0.18 {}
T {primary end facing s3} -20 -575 0 0 0.18 0.18 {}
C {capa.sym} -40 -420 0 0 {name=CC4 value=17.6f m=1}
C {lab_pin.sym} -40 -450 0 1 {name=l15 sig_type=std_logic lab=p2}
C {lab_pin.sym} -40 -390 0 1 {name=l16 sig_type=std_logic lab=s4}
T {CC4 17.6 fF p2-s4: inter-winding C, larger at s4;} -20 -448 0 0 0.18 0.18 {}
T {fitted so |V3| = |V4| at 185 deg (it offsets} -20 -435 0 0 0.18 0.18 {}
T {the tilt of the larger Cox_s3)} -20 -422 0 0 0.18 0.18 {}
C {capa.sym} 380 -560 0 0 {name=COX_P1 value=20f m=1}
C {lab_pin.sym} 380 -590 0 1 {name=l17 sig_type=std_logic lab=p1}
C {lab_pin.sym} 380 -530 0 1 {name=l18 sig_type=std_logic lab=bp1}
T {COX_P1 20fF:} 400 -588 0 0 0.18 0.18 {}
T {primary end p1: oxide C of its share of the wind} 400 -575 0 0 0.18 0.18 {}
T {ing} 400 -562 0 0 0.18 0.18 {}
C {res.sym} 380 -400 0 0 {name=RSUB_P1 value=1k m=1}
C {lab_pin.sym} 380 -430 0 1 {name=l19 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 380 -370 0 1 {name=l20 sig_type=std_logic lab=sub}
T {RSUB_P1 1kohm} 400 -428 0 0 0.18 0.18 {}
C {capa.sym} 500 -400 0 0 {name=CSUB_P1 value=52.7f m=1}
C {lab_pin.sym} 500 -430 0 1 {name=l21 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 500 -370 0 1 {name=l22 sig_type=std_logic lab=sub}
T {CSUB 52.7fF = rho eps_si / Rsub} 520 -428 0 0 0.18 0.18 {}
C {capa.sym} 710 -560 0 0 {name=COX_P2 value=20f m=1}
C {lab_pin.sym} 710 -590 0 1 {name=l23 sig_type=std_logic lab=p2}
C {lab_pin.sym} 710 -530 0 1 {name=l24 sig_type=std_logic lab=bp2}
T {COX_P2 20fF:} 730 -588 0 0 0.18 0.18 {}
T {primary end p2 (at vss in use)} 730 -575 0 0 0.18 0.18 {}
T {} 730 -562 0 0 0.18 0.18 {}
C {res.sym} 710 -400 0 0 {name=RSUB_P2 value=1k m=1}
C {lab_pin.sym} 710 -430 0 1 {name=l25 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 710 -370 0 1 {name=l26 sig_type=std_logic lab=sub}
T {RSUB_P2 1kohm} 730 -428 0 0 0.18 0.18 {}
C {capa.sym} 830 -400 0 0 {name=CSUB_P2 value=52.7f m=1}
C {lab_pin.sym} 830 -430 0 1 {name=l27 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 830 -370 0 1 {name=l28 sig_type=std_logic lab=sub}
T {CSUB 52.7fF = rho eps_si / Rsub} 850 -428 0 0 0.18 0.18 {}
C {capa.sym} 1040 -560 0 0 {name=COX_S3 value=81.2f m=1}
C {lab_pin.sym} 1040 -590 0 1 {name=l29 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1040 -530 0 1 {name=l30 sig_type=std_logic lab=bs3}
T {COX_S3 81.2fF:} 1060 -588 0 0 0.18 0.18 {}
T {s3 end with the extra port routing: larger, loss} 1060 -575 0 0 0.18 0.18 {}
T {y; sets 185.0 deg} 1060 -562 0 0 0.18 0.18 {}
C {res.sym} 1040 -400 0 0 {name=RSUB_S3 value=1.5k m=1}
C {lab_pin.sym} 1040 -430 0 1 {name=l31 sig_type=std_logic lab=bs3}
C {lab_pin.sym} 1040 -370 0 1 {name=l32 sig_type=std_logic lab=sub}
T {RSUB_S3 1.5kohm} 1060 -428 0 0 0.18 0.18 {}
C {capa.sym} 1160 -400 0 0 {name=CSUB_S3 value=35.1f m=1}
C {lab_pin.sym} 1160 -430 0 1 {name=l33 sig_type=std_logic lab=bs3}
C {lab_pin.sym} 1160 -370 0 1 {name=l34 sig_type=std_logic lab=sub}
T {CSUB 35.1fF = rho eps_si / Rsub} 1180 -428 0 0 0.18 0.18 {}
C {capa.sym} 1370 -560 0 0 {name=COX_S4 value=20f m=1}
C {lab_pin.sym} 1370 -590 0 1 {name=l35 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1370 -530 0 1 {name=l36 sig_type=std_logic lab=bs4}
T {COX_S4 20fF:} 1390 -588 0 0 0.18 0.18 {}
T {s4 end} 1390 -575 0 0 0.18 0.18 {}
T {} 1390 -562 0 0 0.18 0.18 {}
C {res.sym} 1370 -400 0 0 {name=RSUB_S4 value=1.5k m=1}
C {lab_pin.sym} 1370 -430 0 1 {name=l37 sig_type=std_logic lab=bs4}
C {lab_pin.sym} 1370 -370 0 1 {name=l38 sig_type=std_logic lab=sub}
T {RSUB_S4 1.5kohm} 1390 -428 0 0 0.18 0.18 {}
C {capa.sym} 1490 -400 0 0 {name=CSUB_S4 value=35.1f m=1}
C {lab_pin.sym} 1490 -430 0 1 {name=l39 sig_type=std_logic lab=bs4}
C {lab_pin.sym} 1490 -370 0 1 {name=l40 sig_type=std_logic lab=sub}
T {CSUB 35.1fF = rho eps_si / Rsub} 1510 -428 0 0 0.18 0.18 {}
T {botla_balun: five-port lumped model of the 4:11 multi-layer transformer balun (ports p1 p2 s3 s4 ct sub). Ideal L, K, R, C: the kit has no transformer.} -1400 -1500 0 0 0.22 0.22 {}
T {Topology after Fig. 4 of "Design and Analysis of a Multi-Layer Transformer Balun for Silicon RF Integrated Circuits" (4:11 turns, 135 um across); values fitted here.} -1400 -1478 0 0 0.22 0.22 {}
T {Fit conditions (bench benches/balun.sp): 2.44 GHz, 27 C, p1 driven, p2 at ground, each secondary half loaded by 70 ohm + 146 fF to ground, centre tap open, sub at ground.} -1400 -1456 0 0 0.22 0.22 {}
T {Targets: |V3/V1| = |V4/V1| = 0.89; phase(V3) - phase(V4) = 185.0 deg (DR12); Q = Im Z / Re Z = 10.0 for each winding alone (low end grounded, others open);} -1400 -1434 0 0 0.22 0.22 {}
T {primary input with the load Re Z = 45 ohm (slightly under 50 ohm at 27 C, it rises hot), so that one series cap_cmim at the antenna pin tunes it.} -1400 -1412 0 0 0.22 0.22 {}
T {} -1400 -1390 0 0 0.22 0.22 {}
T {How each value was chosen (w = 2 pi 2.44 GHz = 1.533e10 rad/s):} -1400 -1368 0 0 0.22 0.22 {}
T {1. k0 = k1 = 0.65 (the paper's coupling); k2 = 0.75. Whole secondary Ls = L3 + L4 + 2 k2 L3 = 26.95 nH; primary to whole secondary kps = 2 k0 sqrt(L3) / sqrt(Ls) = 0.695.} -1400 -1346 0 0 0.22 0.22 {}
T {2. L2 from the match. With Q = 10, Re Zin = R2 + reflected load, and with the 0.89 fixed it grows with L2 alone: 45 ohm at L2 = 7.76 nH, Zin = 45.0 + j189 ohm,} -1400 -1324 0 0 0.22 0.22 {}
T {   ctune = 1 / (w 189 ohm) = 345 fF. A smaller L2 (3 nH: Zin about 6 + j53 ohm) cannot be tuned to 50 ohm by a series capacitor.} -1400 -1302 0 0 0.22 0.22 {}
T {3. L3 = L4 = 7.70 nH from |V3/V1| = 0.89. sqrt(Ls/L2) = 1.86, not 11/4: the secondary is the inner, smaller turns. The open-circuit ratio kps sqrt(Ls/L2) = 1.30} -1400 -1280 0 0 0.22 0.22 {}
T {   is raised to 1.78 by the leakage inductance in series with the 146 fF loads (secondary loop resonance near 3.3 GHz).} -1400 -1258 0 0 0.22 0.22 {}
T {4. Winding R for Q = 10.0 at the terminals: wL/10 = 11.9 ohm (L2), 11.8 ohm (L3, L4), less the substrate loss the terminal already sees: R2 = 8.68, R3 = 6.44, R4 = 8.12 ohm.} -1400 -1236 0 0 0.22 0.22 {}
T {   tc1 = 3.8e-3/K on every winding R: TopMetal2 sheet-resistance temperature coefficient TC1RSTM2 = 3800 ppm/K, kit process specification} -1400 -1214 0 0 0.22 0.22 {}
T {   ($PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf, section 2.13). Winding R is +37% at 125 C, -25% at -40 C; substrate R is held constant.} -1400 -1192 0 0 0.22 0.22 {}
T {5. Phase. Capacitive coupling from the primary into these capacitive loads arrives in phase with the secondary's differential voltage: it tilts the magnitudes and turns} -1400 -1170 0 0 0.22 0.22 {}
T {   the phase only about 1 deg per dB of imbalance (first fit, doc/failures.md). The phase comes from the in-phase (resistive) current of the lossy} -1400 -1148 0 0 0.22 0.22 {}
T {   substrate path at the s3 end, which carries the extra routing that brings the ports together (the paper's reason for its 5 to 6 deg): Cox_s3 = 81.2 fF} -1400 -1126 0 0 0.22 0.22 {}
T {   against 20 fF at s4, both through 1.5 kohm. The unequal inter-winding C (CC3 = 10 fF at s3, CC4 = 17.6 fF at s4) then sets |V3| = |V4| at 185.0 deg.} -1400 -1104 0 0 0.22 0.22 {}
T {6. Substrate: Cox to each terminal, Rsub || Csub to sub; Csub = rho eps_si / Rsub = 52.7 ps / Rsub, rho = 50 ohm cm (RSBLK, same specification).} -1400 -1082 0 0 0.22 0.22 {}
T {} -1400 -1060 0 0 0.22 0.22 {}
T {Against a bare K element: k = 1 with Ls = (11/4)^2 L2 gives |V3 - V4| / |V1| = 2.75 and exactly 180.0 deg at any load; this model's L and k alone (no R, C) give} -1400 -1038 0 0 0.22 0.22 {}
T {0.84 a half at 180.0 deg; the whole model gives 0.89 and 0.89 a half at 185.0 deg (2.40 to 2.48 GHz: 0.880 to 0.901, 184.96 to 185.04 deg).} -1400 -1016 0 0 0.22 0.22 {}
T {Pin to gate (benches/balun.sp, same loads, 50 ohm source, ctune = cap_cmim 15.1 um x 15.1 um): 17.1 to 17.8 dB and S11 <= -16.5 dB at tt; 15.6 to 17.1 dB at ss_hot.} -1400 -994 0 0 0.22 0.22 {}
T {Above the paper's 13 dB: with a matched pin the power in the two 70 ohm loads sets the gain (efficiency = 0.00857 gain^2); 13 dB means 83% lost in the balun,} -1400 -972 0 0 0.22 0.22 {}
T {the paper's low-Q primary. Q = 10 windings at k = 0.65 lose about half.} -1400 -950 0 0 0.22 0.22 {}
