v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {botla_det: replica-referenced square-law power detector with offset-current memory, RC filter, switched-capacitor gain stage (about x5), hold and no-tone margin.} 0 -400 0 0 0.3 0.3 {}
T {Signal pair MS1/MS2 and replica pair MR1/MR2 take their gates through equal unit caps Cu into equal gate loads (DR5). I_sig comes into s through a cascoded PMOS mirror,} 0 -360 0 0 0.3 0.3 {}
T {I_rep leaves s through a regulated cascode, so only I_sig - I_rep (plus the fixed I_B) reaches the summing node s (DR4). In the zero phase MM is diode-connected at s and} 0 -320 0 0 0.3 0.3 {}
T {stores I_sig - I_rep + I_B - V(s)/RL on CM, so the mismatch offset current never reaches the load; only the tone's change flows in RL. The SC stage is reset in the zero phase (memory and reset switches are transmission gates: V(s) is 0.42 to 0.49 V).} 0 -280 0 0 0.3 0.3 {}
T {vdet = vf through an always-on transmission gate onto CD, vhold = vf through the hold transmission gate onto CH = CD (DR9, R4); CK kicks the held zero level up about 6 mV when zero falls (R5). en = 0: every current off, every node clamped (R2).} 0 -240 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=inp_sw}
C {iopin.sym} -300 40 0 0 {name=p2 lab=inn_sw}
C {ipin.sym} -300 80 0 0 {name=p3 lab=en}
C {ipin.sym} -300 120 0 0 {name=p4 lab=zero}
C {ipin.sym} -300 160 0 0 {name=p5 lab=hold}
C {opin.sym} -300 200 0 0 {name=p6 lab=vdet}
C {opin.sym} -300 240 0 0 {name=p7 lab=vhold}
C {iopin.sym} -300 280 0 0 {name=p8 lab=ibdet}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vss}
T {local logic} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=IENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1380 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {IENP: en inverter, minimum size (drives 1 gate)} 1700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=IENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 190 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=vss}
T {IENN: en inverter pull-down, minimum size} 300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=IZ1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 0 {name=l9 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1380 160 0 0 {name=l10 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1420 130 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 160 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {IZ1P: zero buffer stage 1, minimum size; zb drives the dummies} 1700 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=IZ1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l13 sig_type=std_logic lab=zb}
C {lab_pin.sym} -20 320 0 0 {name=l14 sig_type=std_logic lab=zero}
C {lab_pin.sym} 20 350 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l16 sig_type=std_logic lab=vss}
T {IZ1N: zero buffer stage 1 pull-down, minimum size} 300 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=IZ2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 350 0 0 {name=l17 sig_type=std_logic lab=zz}
C {lab_pin.sym} 1380 320 0 0 {name=l18 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1420 290 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 320 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {IZ2P: zz = nand(zb, en), minimum size: zz drives the memory and reset switches one gate delay after zb, so each dummy closes first; with en = 0, zz = 1 closes them, so gm = s and x = vf have a DC path while the detector is off (R2)} 1700 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=IZ2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l21 sig_type=std_logic lab=zz}
C {lab_pin.sym} -20 480 0 0 {name=l22 sig_type=std_logic lab=zb}
C {lab_pin.sym} 20 510 0 0 {name=l23 sig_type=std_logic lab=nz}
C {lab_pin.sym} 20 480 0 0 {name=l24 sig_type=std_logic lab=vss}
T {IZ2N: NAND pull-down (zb), 1u for the 2-high stack} 300 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=IH1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l25 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1380 480 0 0 {name=l26 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1420 450 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 480 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {IH1P: hold inverter, minimum size; hb gates the hold switch (on while hold = 0)} 1700 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=IH1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l29 sig_type=std_logic lab=hb}
C {lab_pin.sym} -20 640 0 0 {name=l30 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 670 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l32 sig_type=std_logic lab=vss}
T {IH1N: hold inverter pull-down, minimum size} 300 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=IH2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l33 sig_type=std_logic lab=hh}
C {lab_pin.sym} 1380 640 0 0 {name=l34 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1420 610 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 640 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {IH2P: hold buffer, minimum size; hh gates the hold-switch dummies} 1700 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=IH2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l37 sig_type=std_logic lab=hh}
C {lab_pin.sym} -20 800 0 0 {name=l38 sig_type=std_logic lab=hb}
C {lab_pin.sym} 20 830 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l40 sig_type=std_logic lab=vss}
T {IH2N: hold buffer pull-down, minimum size} 300 780 0 0 0.2 0.2 {}
T {bias from ibdet (20 uA sink): PMOS diode, enable switch, pull-up} 1400 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPD l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l41 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 960 0 0 {name=l42 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 930 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {MPD: diode fed by the 20 uA ibdet sink; 40u/1u (4 fingers): moderate inversion, so every copy from pb (MAT, MPB, the booster loads) keeps a small saturation voltage; L = 1 um for mirror accuracy} 300 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 960 0 0 {name=MNEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l45 sig_type=std_logic lab=ibdet}
C {lab_pin.sym} 1380 960 0 0 {name=l46 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 990 0 0 {name=l47 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1420 960 0 0 {name=l48 sig_type=std_logic lab=vss}
T {MNEN: enable switch in series with ibdet: NMOS because its channel sits at 0.4 to 0.7 V, where a PMOS switch would drop too much at 1.08 V} 1700 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MPOF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l49 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 1120 0 0 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1090 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1120 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {MPOF: pulls pb to vdd when en = 0 so every PMOS mirror is off (no current in receive mode); minimum size} 300 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1120 0 0 {name=MPVB l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1150 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1380 1120 0 0 {name=l54 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1420 1090 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1120 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {MPVB: 20u/1u = 1/2 of MPD: 10 uA into the Vb replica} 1700 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1280 0 0 {name=MNVB l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 0 {name=l61 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1380 1280 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 1310 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1280 0 0 {name=l64 sig_type=std_logic lab=vss}
T {MNVB: replica of a square-law device at half width (10u/0.3u at 10 uA), diode-connected: sets Vb so each pair device carries about 25 uA; its drain at Vb instead of the pairs' 0.2 V shifts that current by a few %, common to both readings (a cascoded replica collapsed into triode at tt and pushed Vb up at every corner)} 1700 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=CVB model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l65 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 0 1470 0 0 {name=l66 sig_type=std_logic lab=vss}
T {CVB: 0.49 pF on Vb: an RF ground for the four gate-bias resistors (130 ohm at 2.44 GHz) and still charged within 20 ns at enable} 300 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MPCP l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l81 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 1920 0 0 {name=l82 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 1890 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1920 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {MPCP: PMOS diode from vdd that sets vcp, 1.5u/1u at 8 uA: the same L as MP1 and several times its density, so its Vsg is a PMOS Vth plus an overdrive that follows MP1's Vdsat and MP1C's Vsg over corners (Vth and mobility track, no I x R drop)} 300 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1920 0 0 {name=MNCP l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1890 0 0 {name=l85 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1380 1920 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 1950 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1920 0 0 {name=l88 sig_type=std_logic lab=vss}
T {MNCP: 8u/0.3u with gate Vb: the 8 uA sink of the vcp branch (2/5 of a pair device): vcp comes down from its off-state clamp at vdd within the zero phase} 1700 1900 0 0 0.2 0.2 {}
T {input coupling: unit caps Cu, bottom plate on the input side} 1400 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=CS1A model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l99 sig_type=std_logic lab=gs1}
C {lab_pin.sym} 0 2430 0 0 {name=l100 sig_type=std_logic lab=inp_sw}
T {CS1A: unit coupling cap Cu = 40 fF (5.1 x 5.1 um), bottom plate on inp_sw; two units per signal gate so that every gate has the same 2 Cu and the same load} 300 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2400 0 0 {name=CS1B model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2370 0 0 {name=l101 sig_type=std_logic lab=gs1}
C {lab_pin.sym} 1400 2430 0 0 {name=l102 sig_type=std_logic lab=inp_sw}
T {CS1B: second unit cap on the inp_sw signal gate} 1700 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2560 0 0 {name=CS2A model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2530 0 0 {name=l103 sig_type=std_logic lab=gs2}
C {lab_pin.sym} 0 2590 0 0 {name=l104 sig_type=std_logic lab=inn_sw}
T {CS2A: unit cap on the inn_sw signal gate (bottom plate on inn_sw)} 300 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2560 0 0 {name=CS2B model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2530 0 0 {name=l105 sig_type=std_logic lab=gs2}
C {lab_pin.sym} 1400 2590 0 0 {name=l106 sig_type=std_logic lab=inn_sw}
T {CS2B: second unit cap on the inn_sw signal gate} 1700 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2720 0 0 {name=CR1A model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2690 0 0 {name=l107 sig_type=std_logic lab=gr1}
C {lab_pin.sym} 0 2750 0 0 {name=l108 sig_type=std_logic lab=inp_sw}
T {CR1A: replica gate 1, unit from inp_sw: the replica gate sees (vp + vn)/2 through the same 2 Cu as a signal gate (DR5)} 300 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2720 0 0 {name=CR1B model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2690 0 0 {name=l109 sig_type=std_logic lab=gr1}
C {lab_pin.sym} 1400 2750 0 0 {name=l110 sig_type=std_logic lab=inn_sw}
T {CR1B: replica gate 1, unit from inn_sw} 1700 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2880 0 0 {name=CR2A model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2850 0 0 {name=l111 sig_type=std_logic lab=gr2}
C {lab_pin.sym} 0 2910 0 0 {name=l112 sig_type=std_logic lab=inp_sw}
T {CR2A: replica gate 2, unit from inp_sw} 300 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2880 0 0 {name=CR2B model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2850 0 0 {name=l113 sig_type=std_logic lab=gr2}
C {lab_pin.sym} 1400 2910 0 0 {name=l114 sig_type=std_logic lab=inn_sw}
T {CR2B: replica gate 2, unit from inn_sw} 1700 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3040 0 0 {name=RBS1 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3010 0 0 {name=l115 sig_type=std_logic lab=gs1}
C {lab_pin.sym} 0 3070 0 0 {name=l116 sig_type=std_logic lab=vbn}
T {RBS1: 5 kohm gate bias (rppd 9.5 um): above the 0.55 kohm gate reactance at 2.44 GHz (0.7% loss, equal on all four gates), low enough to keep its noise near the pair's shot noise} 300 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 3040 0 0 {name=RBS2 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 3010 0 0 {name=l117 sig_type=std_logic lab=gs2}
C {lab_pin.sym} 1400 3070 0 0 {name=l118 sig_type=std_logic lab=vbn}
T {RBS2: gate bias, equal to RBS1} 1700 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3200 0 0 {name=RBR1 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3170 0 0 {name=l119 sig_type=std_logic lab=gr1}
C {lab_pin.sym} 0 3230 0 0 {name=l120 sig_type=std_logic lab=vbn}
T {RBR1: gate bias, equal to RBS1} 300 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 3200 0 0 {name=RBR2 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 3170 0 0 {name=l121 sig_type=std_logic lab=gr2}
C {lab_pin.sym} 1400 3230 0 0 {name=l122 sig_type=std_logic lab=vbn}
T {RBR2: gate bias, equal to RBS1} 1700 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3360 0 0 {name=RLP w=0.5u l=98u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3330 0 0 {name=l123 sig_type=std_logic lab=inp_sw}
C {lab_pin.sym} 0 3390 0 0 {name=l124 sig_type=std_logic lab=vss}
T {RLP: 50 kohm rppd: DC return of inp_sw when every switch is open (inject phase), holds it at vss against leakage; 0.4% quadrature load at 2.44 GHz} 300 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 3360 0 0 {name=RLN w=0.5u l=98u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 3330 0 0 {name=l125 sig_type=std_logic lab=inn_sw}
C {lab_pin.sym} 1400 3390 0 0 {name=l126 sig_type=std_logic lab=vss}
T {RLN: 50 kohm DC return of inn_sw, equal to RLP} 1700 3340 0 0 0.2 0.2 {}
T {square-law pairs and cascodes} 0 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3520 0 0 {name=MS1 l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3490 0 0 {name=l127 sig_type=std_logic lab=ys}
C {lab_pin.sym} 1380 3520 0 0 {name=l128 sig_type=std_logic lab=gs1}
C {lab_pin.sym} 1420 3550 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 3520 0 0 {name=l130 sig_type=std_logic lab=vss}
T {MS1: signal device, 20u/0.3u (4 fingers) at about 25 uA: moderate inversion; 33 fF gate so alpha = 0.68 with 2 Cu; L = 0.3 um keeps dL mismatch and halo effects small} 1700 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3680 0 0 {name=MS2 l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3650 0 0 {name=l131 sig_type=std_logic lab=ys}
C {lab_pin.sym} -20 3680 0 0 {name=l132 sig_type=std_logic lab=gs2}
C {lab_pin.sym} 20 3710 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3680 0 0 {name=l134 sig_type=std_logic lab=vss}
T {MS2: signal device, equal to MS1} 300 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3680 0 0 {name=MR1 l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3650 0 0 {name=l135 sig_type=std_logic lab=yr}
C {lab_pin.sym} 1380 3680 0 0 {name=l136 sig_type=std_logic lab=gr1}
C {lab_pin.sym} 1420 3710 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 3680 0 0 {name=l138 sig_type=std_logic lab=vss}
T {MR1: replica device, equal to MS1} 1700 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3840 0 0 {name=MR2 l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3810 0 0 {name=l139 sig_type=std_logic lab=yr}
C {lab_pin.sym} -20 3840 0 0 {name=l140 sig_type=std_logic lab=gr2}
C {lab_pin.sym} 20 3870 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3840 0 0 {name=l142 sig_type=std_logic lab=vss}
T {MR2: replica device, equal to MS1} 300 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3840 0 0 {name=MCS l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3810 0 0 {name=l143 sig_type=std_logic lab=ds}
C {lab_pin.sym} 1380 3840 0 0 {name=l144 sig_type=std_logic lab=vgcs}
C {lab_pin.sym} 1420 3870 0 0 {name=l145 sig_type=std_logic lab=ys}
C {lab_pin.sym} 1420 3840 0 0 {name=l146 sig_type=std_logic lab=vss}
T {MCS: signal cascode 80u/1u (8 fingers): L = 1 um for intrinsic gain about 25, width for about 0.09 V saturation voltage; regulated like MCR so both pairs see the same drain voltage} 1700 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=MCR l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 0 {name=l147 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 4000 0 0 {name=l148 sig_type=std_logic lab=vgcr}
C {lab_pin.sym} 20 4030 0 0 {name=l149 sig_type=std_logic lab=yr}
C {lab_pin.sym} 20 4000 0 0 {name=l150 sig_type=std_logic lab=vss}
T {MCR: replica cascode at s, 80u/1u: with the booster its output resistance at s is several Mohm, above the 250 kohm load} 300 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4000 0 0 {name=MBS l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3970 0 0 {name=l151 sig_type=std_logic lab=vgcs}
C {lab_pin.sym} 1380 4000 0 0 {name=l152 sig_type=std_logic lab=ys}
C {lab_pin.sym} 1420 4030 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 4000 0 0 {name=l154 sig_type=std_logic lab=vss}
T {MBS: booster of MCS: 6u/0.5u at 2.5 uA in weak inversion; holds ys at its Vgs (0.21 V hot to 0.33 V cold), above the pairs' saturation voltage at ss_hot and under V(s) by at least 0.14 V at ss_cold} 1700 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4160 0 0 {name=MBSL l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4190 0 0 {name=l155 sig_type=std_logic lab=vgcs}
C {lab_pin.sym} -20 4160 0 0 {name=l156 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 4130 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4160 0 0 {name=l158 sig_type=std_logic lab=vdd}
T {MBSL: 2.5 uA current-source load of the booster (5u/1u from pb, 1/8 of MPD)} 300 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4160 0 0 {name=MBR l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4130 0 0 {name=l159 sig_type=std_logic lab=vgcr}
C {lab_pin.sym} 1380 4160 0 0 {name=l160 sig_type=std_logic lab=yr}
C {lab_pin.sym} 1420 4190 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 4160 0 0 {name=l162 sig_type=std_logic lab=vss}
T {MBR: booster of MCR, equal to MBS, so yr = ys} 1700 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4320 0 0 {name=MBRL l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4350 0 0 {name=l163 sig_type=std_logic lab=vgcr}
C {lab_pin.sym} -20 4320 0 0 {name=l164 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 4290 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4320 0 0 {name=l166 sig_type=std_logic lab=vdd}
T {MBRL: load of MBR, equal to MBSL} 300 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4320 0 0 {name=MP1 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 4350 0 0 {name=l167 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 1380 4320 0 0 {name=l168 sig_type=std_logic lab=ds}
C {lab_pin.sym} 1420 4290 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 4320 0 0 {name=l170 sig_type=std_logic lab=vdd}
T {MP1: top of the cascoded PMOS diode that takes I_sig (about 40 uA): 24u/1u, 4 fingers: moderate-to-strong inversion, so its Vsg exceeds its own and MP1C's saturation voltages with room for vcp's spread over corners, and leaves ds high enough for MCS at ss_cold} 1700 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4480 0 0 {name=MP1C l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4510 0 0 {name=l171 sig_type=std_logic lab=ds}
C {lab_pin.sym} -20 4480 0 0 {name=l172 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 4450 0 0 {name=l173 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 20 4480 0 0 {name=l174 sig_type=std_logic lab=vdd}
T {MP1C: cascode of MP1, 64u/0.5u (8 fingers): low saturation voltage, which MP1's Vsg must cover at ss_hot; gives MP1 and MP2 equal drain voltages} 300 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4480 0 0 {name=MP2 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 4510 0 0 {name=l175 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 1380 4480 0 0 {name=l176 sig_type=std_logic lab=ds}
C {lab_pin.sym} 1420 4450 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 4480 0 0 {name=l178 sig_type=std_logic lab=vdd}
T {MP2: mirror of MP1 into s (1:1), 24u/1u} 1700 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4640 0 0 {name=MP2C l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4670 0 0 {name=l179 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 4640 0 0 {name=l180 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 4610 0 0 {name=l181 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 20 4640 0 0 {name=l182 sig_type=std_logic lab=vdd}
T {MP2C: cascode of MP2: output resistance about 1 Mohm at s} 300 4620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4640 0 0 {name=MPB l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 4670 0 0 {name=l183 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 1380 4640 0 0 {name=l184 sig_type=std_logic lab=pbd}
C {lab_pin.sym} 1420 4610 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 4640 0 0 {name=l186 sig_type=std_logic lab=vdd}
T {MPB: I_B = 12 uA into s (24u/1u, 2x MPBD): lets the memory absorb an offset of either sign up to +-10 uA; from pbd, not pb, because I_B reaches s uncancelled} 1700 4620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4800 0 0 {name=MPBC l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4830 0 0 {name=l187 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 4800 0 0 {name=l188 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 4770 0 0 {name=l189 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 20 4800 0 0 {name=l190 sig_type=std_logic lab=vdd}
T {MPBC: cascode of MPB, 8u/0.5u: MPB runs at a fifth of MP1's density, so its cascode takes the higher Vsg and keeps its own margin under s at ss_hot} 300 4780 0 0 0.2 0.2 {}
T {current memory at s (cascoded, degenerated NMOS, gate held on cm)} 1400 4800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4960 0 0 {name=MM l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4930 0 0 {name=l191 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 4960 0 0 {name=l192 sig_type=std_logic lab=gm}
C {lab_pin.sym} 20 4990 0 0 {name=l193 sig_type=std_logic lab=sm}
C {lab_pin.sym} 20 4960 0 0 {name=l194 sig_type=std_logic lab=vss}
T {MM: current memory, 4u/2u at about 10 uA with 7.8 kohm degeneration, its drain on s: in the zero phase it is diode-connected (Vds = Vgs, always saturated), and its Vgs with RSM's drop sets V(s) at 0.47 to 0.50 V, 0.15 to 0.29 V above yr, over the replica cascode's saturation (R9), low enough for the OTA's tail at 1.08 V; L = 2 um for output resistance, which parallels RL equally in both readings} 300 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 5120 0 0 {name=RSM w=0.5u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5090 0 0 {name=l199 sig_type=std_logic lab=sm}
C {lab_pin.sym} 0 5150 0 0 {name=l200 sig_type=std_logic lab=vss}
T {RSM: 7.8 kohm rppd (0.5 x 15 um) degeneration of MM: raises its output resistance and lowers the charge-injection current step; its drop lifts V(s) over the replica cascode's saturation at ss_cold} 300 5100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 5120 0 0 {name=CM model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 5090 0 0 {name=l201 sig_type=std_logic lab=gm}
C {lab_pin.sym} 1400 5150 0 0 {name=l202 sig_type=std_logic lab=vss}
T {CM: memory gate cap, 0.6 pF (20 x 20 um): with the half-size dummy the injection step is under 10 uV, about 1 nA} 1700 5100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5280 0 0 {name=MSW l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5250 0 0 {name=l203 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 5280 0 0 {name=l204 sig_type=std_logic lab=zz}
C {lab_pin.sym} 20 5310 0 0 {name=l205 sig_type=std_logic lab=gm}
C {lab_pin.sym} 20 5280 0 0 {name=l206 sig_type=std_logic lab=vss}
T {MSW: memory switch 0.7u/0.13u, NMOS: at V(s) <= 0.42 V it has a few kohm at 1.08 V; opens at zero's fall} 300 5260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 5280 0 0 {name=MSWD l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 5250 0 0 {name=l207 sig_type=std_logic lab=gm}
C {lab_pin.sym} 1380 5280 0 0 {name=l208 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1420 5310 0 0 {name=l209 sig_type=std_logic lab=gm}
C {lab_pin.sym} 1420 5280 0 0 {name=l210 sig_type=std_logic lab=vss}
T {MSWD: half-size dummy (0.35u) on the gate side, driven by zb, absorbs MSW's channel charge and matches its overlap} 1700 5260 0 0 0.2 0.2 {}
T {load and filter} 0 5440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 5440 0 0 {name=RL w=0.5u l=490u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 5410 0 0 {name=l211 sig_type=std_logic lab=s}
C {lab_pin.sym} 1400 5470 0 0 {name=l212 sig_type=std_logic lab=vss}
T {RL: load 250 kohm (rppd 0.5 x 490 um): I_sig - I_rep change of 40 to 80 nA at the threshold gives 8 to 20 mV at s; with about 0.2 pF at s the pole is 36 to 52 ns} 1700 5420 0 0 0.2 0.2 {}
T {non-inverting switched-capacitor amplifier, gain 1 + C1/C2, PMOS-input OTA} 0 5600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 5600 0 0 {name=MAT l=1u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 5630 0 0 {name=l213 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1380 5600 0 0 {name=l214 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1420 5570 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 5600 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {MAT: OTA tail 100u/1u (10 fingers), 50 uA from pb (2.5 x MPD): moderate inversion like MPD, so its saturation voltage leaves room for V(s) and the input pair's Vsg at ss_cold} 1700 5580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5760 0 0 {name=MA1 l=0.3u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5790 0 0 {name=l217 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 5760 0 0 {name=l218 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 5730 0 0 {name=l219 sig_type=std_logic lab=tl}
C {lab_pin.sym} 20 5760 0 0 {name=l220 sig_type=std_logic lab=tl}
T {MA1: OTA + input (s), 140u/0.3u in 14 fingers, n-well tied to its source tl (no body effect): weak inversion keeps Vsg low so the tail stays saturated with s at 0.45 V and 1.08 V; its gate is most of the summing node s, whose time constant sets the settling of the detector: 160u settled in 0.506 us at ss_cold, 120u in 0.448 us but with a reference reading still rising when hold rises (held step 1.55 mV); 140u meets both (0.479 us, 1.45 mV)} 300 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 5760 0 0 {name=MA2 l=0.3u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 5790 0 0 {name=l221 sig_type=std_logic lab=vf}
C {lab_pin.sym} 1380 5760 0 0 {name=l222 sig_type=std_logic lab=x}
C {lab_pin.sym} 1420 5730 0 0 {name=l223 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1420 5760 0 0 {name=l224 sig_type=std_logic lab=tl}
T {MA2: OTA - input (x), equal to MA1, n-well at tl} 1700 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5920 0 0 {name=MAN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5890 0 0 {name=l225 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 5920 0 0 {name=l226 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 5950 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 5920 0 0 {name=l228 sig_type=std_logic lab=vss}
T {MAN1: NMOS mirror load, 4u/1u} 300 5900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 5920 0 0 {name=MAN2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 5890 0 0 {name=l229 sig_type=std_logic lab=vf}
C {lab_pin.sym} 1380 5920 0 0 {name=l230 sig_type=std_logic lab=na}
C {lab_pin.sym} 1420 5950 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 5920 0 0 {name=l232 sig_type=std_logic lab=vss}
T {MAN2: NMOS mirror output, equal to MAN1} 1700 5900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 6080 0 0 {name=C1 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 0 6050 0 0 {name=l233 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 6110 0 0 {name=l234 sig_type=std_logic lab=vss}
T {C1: 0.26 pF (13 x 13 um), bottom plate on vss: gain 1 + C1/C2, about 5 with the OTA's finite gain and MA2's Cgd; the gain needs no precision, it is common to both readings} 300 6060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 6080 0 0 {name=C2 model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 6050 0 0 {name=l235 sig_type=std_logic lab=x}
C {lab_pin.sym} 1400 6110 0 0 {name=l236 sig_type=std_logic lab=vf}
T {C2: 40 fF unit-sized feedback cap (5.1 x 5.1 um), bottom plate on vf} 1700 6060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6240 0 0 {name=MRS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6210 0 0 {name=l237 sig_type=std_logic lab=vf}
C {lab_pin.sym} -20 6240 0 0 {name=l238 sig_type=std_logic lab=zz}
C {lab_pin.sym} 20 6270 0 0 {name=l239 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 6240 0 0 {name=l240 sig_type=std_logic lab=vss}
T {MRS: reset switch of the SC stage (vf to x) during zero, 2u/0.13u: its on-resistance with C1 is a pole inside the OTA's unity-gain loop; at 0.5u the zero phase rang (vf 7 mV off x at its end at ss_cold)} 300 6220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 6240 0 0 {name=MRSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 6210 0 0 {name=l241 sig_type=std_logic lab=x}
C {lab_pin.sym} 1380 6240 0 0 {name=l242 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1420 6270 0 0 {name=l243 sig_type=std_logic lab=x}
C {lab_pin.sym} 1420 6240 0 0 {name=l244 sig_type=std_logic lab=vss}
T {MRSD: half-size dummy (1u) on x, driven by zb} 1700 6220 0 0 0.2 0.2 {}
T {hold and matched dummy} 0 6400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 6400 0 0 {name=MH l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 6370 0 0 {name=l245 sig_type=std_logic lab=vf}
C {lab_pin.sym} 1380 6400 0 0 {name=l246 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1420 6430 0 0 {name=l247 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 1420 6400 0 0 {name=l248 sig_type=std_logic lab=vss}
T {MH: hold switch, NMOS half of a transmission gate 4u/0.13u (gate hb): with MHP it passes vf over its whole range at 1.08 V (an NMOS alone cuts off near 0.6 V, R4); 4u because vhold carries CH and the comparator follower gate, about 1.9 pF: at 1u the tracking time constant at ss_cold was about 60 ns and vhold was still 4 mV short of vf when hold rose} 1700 6380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6560 0 0 {name=MHD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6530 0 0 {name=l249 sig_type=std_logic lab=vhold}
C {lab_pin.sym} -20 6560 0 0 {name=l250 sig_type=std_logic lab=hh}
C {lab_pin.sym} 20 6590 0 0 {name=l251 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 20 6560 0 0 {name=l252 sig_type=std_logic lab=vss}
T {MHD: half-size dummy (2u) on vhold, driven by hh, cancels MH's channel charge at hold's rise} 300 6540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 6560 0 0 {name=CH model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 6530 0 0 {name=l253 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 1400 6590 0 0 {name=l254 sig_type=std_logic lab=vss}
T {CH: hold cap 0.25 pF (12.9 x 12.9 um), bottom plate on vss; the comparator's preamp gate (about 1 pF) adds to it} 1700 6540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6720 0 0 {name=MDD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6690 0 0 {name=l255 sig_type=std_logic lab=vf}
C {lab_pin.sym} -20 6720 0 0 {name=l256 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 6750 0 0 {name=l257 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 20 6720 0 0 {name=l258 sig_type=std_logic lab=vss}
T {MDD: readout switch, NMOS half of an always-on transmission gate (gate vdd), equal to MH: gives vdet the same source resistance and junctions as vhold (DR9)} 300 6700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 6720 0 0 {name=MDDD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 6690 0 0 {name=l259 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1380 6720 0 0 {name=l260 sig_type=std_logic lab=hh}
C {lab_pin.sym} 1420 6750 0 0 {name=l261 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1420 6720 0 0 {name=l262 sig_type=std_logic lab=vss}
T {MDDD: dummy of MHD on vdet, driven by hh: both comparator inputs carry the same switch parasitics and steps} 1700 6700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 6880 0 0 {name=CD model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 6850 0 0 {name=l263 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 0 6910 0 0 {name=l264 sig_type=std_logic lab=vss}
T {CD: unit cap on vdet equal to CH (DR9)} 300 6860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 6880 0 0 {name=IZ3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 6910 0 0 {name=l265 sig_type=std_logic lab=zz}
C {lab_pin.sym} 1380 6880 0 0 {name=l266 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 6850 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 6880 0 0 {name=l268 sig_type=std_logic lab=vdd}
T {IZ3P: NAND pull-up (en), minimum size} 1700 6860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7040 0 0 {name=IZ3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7010 0 0 {name=l269 sig_type=std_logic lab=nz}
C {lab_pin.sym} -20 7040 0 0 {name=l270 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 7070 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 7040 0 0 {name=l272 sig_type=std_logic lab=vss}
T {IZ3N: NAND pull-down (en), 1u for the 2-high stack} 300 7020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 7040 0 0 {name=MOFVF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 7010 0 0 {name=l273 sig_type=std_logic lab=vf}
C {lab_pin.sym} 1380 7040 0 0 {name=l274 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 7070 0 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 7040 0 0 {name=l276 sig_type=std_logic lab=vss}
T {MOFVF: off-state clamp (on while en = 0), minimum size: gives vf a DC path while the detector is off, so every operating point in receive mode converges without ngspice's transient fallback (R2); off in test mode, its leakage is under 1 nA against the node's uA (NMOS to vss)} 1700 7020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7200 0 0 {name=MOFVBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7170 0 0 {name=l277 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 7200 0 0 {name=l278 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 7230 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 7200 0 0 {name=l280 sig_type=std_logic lab=vss}
T {MOFVBN: off-state clamp (on while en = 0), minimum size: gives vbn a DC path while the detector is off, so every operating point in receive mode converges without ngspice's transient fallback (R2); off in test mode, its leakage is under 1 nA against the node's uA (NMOS to vss)} 300 7180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 7360 0 0 {name=MOFVGCS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 7330 0 0 {name=l289 sig_type=std_logic lab=vgcs}
C {lab_pin.sym} 1380 7360 0 0 {name=l290 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 7390 0 0 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 7360 0 0 {name=l292 sig_type=std_logic lab=vss}
T {MOFVGCS: off-state clamp (on while en = 0), minimum size: gives vgcs a DC path while the detector is off, so every operating point in receive mode converges without ngspice's transient fallback (R2); off in test mode, its leakage is under 1 nA against the node's uA (NMOS to vss)} 1700 7340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7520 0 0 {name=MOFVGCR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7490 0 0 {name=l293 sig_type=std_logic lab=vgcr}
C {lab_pin.sym} -20 7520 0 0 {name=l294 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 7550 0 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 7520 0 0 {name=l296 sig_type=std_logic lab=vss}
T {MOFVGCR: off-state clamp (on while en = 0), minimum size: gives vgcr a DC path while the detector is off, so every operating point in receive mode converges without ngspice's transient fallback (R2); off in test mode, its leakage is under 1 nA against the node's uA (NMOS to vss)} 300 7500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 7520 0 0 {name=MOFTL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 7490 0 0 {name=l297 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1380 7520 0 0 {name=l298 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 7550 0 0 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 7520 0 0 {name=l300 sig_type=std_logic lab=vss}
T {MOFTL: off-state clamp (on while en = 0), minimum size: gives tl a DC path while the detector is off, so every operating point in receive mode converges without ngspice's transient fallback (R2); off in test mode, its leakage is under 1 nA against the node's uA (NMOS to vss)} 1700 7500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 7680 0 0 {name=MOFVCP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 7710 0 0 {name=l301 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 7680 0 0 {name=l302 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 7650 0 0 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 7680 0 0 {name=l304 sig_type=std_logic lab=vdd}
T {MOFVCP: off-state clamp (on while en = 0), minimum size: gives vcp a DC path while the detector is off, so every operating point in receive mode converges without ngspice's transient fallback (R2); off in test mode, its leakage is under 1 nA against the node's uA (PMOS to vdd: the PMOS mirror stays off)} 300 7660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 7680 0 0 {name=MOFDS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 7710 0 0 {name=l305 sig_type=std_logic lab=ds}
C {lab_pin.sym} 1380 7680 0 0 {name=l306 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 7650 0 0 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 7680 0 0 {name=l308 sig_type=std_logic lab=vdd}
T {MOFDS: off-state clamp (on while en = 0), minimum size: gives ds a DC path while the detector is off, so every operating point in receive mode converges without ngspice's transient fallback (R2); off in test mode, its leakage is under 1 nA against the node's uA (PMOS to vdd: the PMOS mirror stays off)} 1700 7660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 7840 0 0 {name=MHP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 7870 0 0 {name=l309 sig_type=std_logic lab=vhold}
C {lab_pin.sym} -20 7840 0 0 {name=l310 sig_type=std_logic lab=hh}
C {lab_pin.sym} 20 7810 0 0 {name=l311 sig_type=std_logic lab=vf}
C {lab_pin.sym} 20 7840 0 0 {name=l312 sig_type=std_logic lab=vdd}
T {MHP: hold switch, PMOS half of the transmission gate, 8u/0.13u (gate hh = hold): conducts where vf is high; twice MH for equal conductance at mid-rail} 300 7820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 7840 0 0 {name=MHPD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 7870 0 0 {name=l313 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 1380 7840 0 0 {name=l314 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1420 7810 0 0 {name=l315 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 1420 7840 0 0 {name=l316 sig_type=std_logic lab=vdd}
T {MHPD: half-size PMOS dummy on vhold (gate hb), cancels MHP's channel charge at hold's rise} 1700 7820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 8000 0 0 {name=MDDP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 8030 0 0 {name=l317 sig_type=std_logic lab=vdet}
C {lab_pin.sym} -20 8000 0 0 {name=l318 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 7970 0 0 {name=l319 sig_type=std_logic lab=vf}
C {lab_pin.sym} 20 8000 0 0 {name=l320 sig_type=std_logic lab=vdd}
T {MDDP: readout switch, PMOS half (gate vss), equal to MHP: vdet follows vf over its whole range at 1.08 V (R4)} 300 7980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 8000 0 0 {name=MDDPD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 8030 0 0 {name=l321 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1380 8000 0 0 {name=l322 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1420 7970 0 0 {name=l323 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1420 8000 0 0 {name=l324 sig_type=std_logic lab=vdd}
T {MDDPD: PMOS dummy on vdet (gate hb), equal to MHPD: both comparator inputs get the same hold-edge steps (DR9)} 1700 7980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 8160 0 0 {name=CK model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 8130 0 0 {name=l325 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 0 8190 0 0 {name=l326 sig_type=std_logic lab=zb}
T {CK: no-tone margin, about 10 fF (2.5 x 2.5 um), bottom plate on zb: the sequencer holds the zero level on vhold for the last zero cycle, and when zero falls zb rises by vdd and kicks vhold up by about 6 mV (10 fF of about 1.9 pF: CH and the comparator's follower gate); the comparator then sees a tone only if the reference reading clears the zero level by that margin (R5)} 300 8140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 8160 0 0 {name=CKD model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 8130 0 0 {name=l327 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1400 8190 0 0 {name=l328 sig_type=std_logic lab=vss}
T {CKD: equal unit on vdet (bottom plate on vss): both comparator inputs keep equal capacitance (DR9)} 1700 8140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 8320 0 0 {name=IZ4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 8350 0 0 {name=l329 sig_type=std_logic lab=zzb}
C {lab_pin.sym} -20 8320 0 0 {name=l330 sig_type=std_logic lab=zz}
C {lab_pin.sym} 20 8290 0 0 {name=l331 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 8320 0 0 {name=l332 sig_type=std_logic lab=vdd}
T {IZ4P: zzb = not zz, minimum size: gate of the PMOS halves of the memory and reset switches} 300 8300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 8320 0 0 {name=IZ4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 8290 0 0 {name=l333 sig_type=std_logic lab=zzb}
C {lab_pin.sym} 1380 8320 0 0 {name=l334 sig_type=std_logic lab=zz}
C {lab_pin.sym} 1420 8350 0 0 {name=l335 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 8320 0 0 {name=l336 sig_type=std_logic lab=vss}
T {IZ4N: zzb inverter pull-down, minimum size} 1700 8300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 8480 0 0 {name=MSWP l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 8510 0 0 {name=l337 sig_type=std_logic lab=gm}
C {lab_pin.sym} -20 8480 0 0 {name=l338 sig_type=std_logic lab=zzb}
C {lab_pin.sym} 20 8450 0 0 {name=l339 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 8480 0 0 {name=l340 sig_type=std_logic lab=s}
T {MSWP: memory switch, PMOS half of a transmission gate with MSW (gate zzb), n-well tied to s: V(s) sits at 0.42 to 0.49 V, where at ss_cold an NMOS alone (gate at 1.08 V) is near cut-off; with its well at s, not vdd, its junction on the memory gate has almost no bias and does not leak into CM at 125 C} 300 8460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 8480 0 0 {name=MSWPD l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 8510 0 0 {name=l341 sig_type=std_logic lab=gm}
C {lab_pin.sym} 1380 8480 0 0 {name=l342 sig_type=std_logic lab=zz}
C {lab_pin.sym} 1420 8450 0 0 {name=l343 sig_type=std_logic lab=gm}
C {lab_pin.sym} 1420 8480 0 0 {name=l344 sig_type=std_logic lab=s}
T {MSWPD: half-size PMOS dummy on gm (gate zz, n-well at s), absorbs MSWP's channel charge when zero falls} 1700 8460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 8640 0 0 {name=MRSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 8670 0 0 {name=l345 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 8640 0 0 {name=l346 sig_type=std_logic lab=zzb}
C {lab_pin.sym} 20 8610 0 0 {name=l347 sig_type=std_logic lab=vf}
C {lab_pin.sym} 20 8640 0 0 {name=l348 sig_type=std_logic lab=vf}
T {MRSP: SC reset switch, 4u/0.13u, PMOS half of a transmission gate with MRS (gate zzb), n-well tied to vf: without it the OTA's first slew at ss_cold took vf above the level where MRS conducts, the loop opened and vf stuck near 0.63 V; the well at vf keeps its junction on x nearly unbiased (x integrates any leakage on the 40 fF C2)} 300 8620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 8640 0 0 {name=MRSPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 8670 0 0 {name=l349 sig_type=std_logic lab=x}
C {lab_pin.sym} 1380 8640 0 0 {name=l350 sig_type=std_logic lab=zz}
C {lab_pin.sym} 1420 8610 0 0 {name=l351 sig_type=std_logic lab=x}
C {lab_pin.sym} 1420 8640 0 0 {name=l352 sig_type=std_logic lab=vf}
T {MRSPD: half-size PMOS dummy on x (gate zz, n-well at vf), absorbs MRSP's channel charge when zero falls} 1700 8620 0 0 0.2 0.2 {}
T {I_B reference: a PMOS diode on its own rppd, independent of ibdet} 1400 8760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 8960 0 0 {name=MPBD l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 8930 0 0 {name=l353 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 8960 0 0 {name=l354 sig_type=std_logic lab=pbd}
C {lab_pin.sym} 20 8990 0 0 {name=l355 sig_type=std_logic lab=pbd}
C {lab_pin.sym} 20 8960 0 0 {name=l356 sig_type=std_logic lab=vdd}
T {MPBD: diode that sets I_B, 12u/1u at 6.7 uA (half of MPB); ibdet steps by about 0.1% between the test phases (the bias block sees the tone), which cancels between the pairs but not in I_B, so I_B has its own reference} 300 8940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 8960 0 0 {name=MNBD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 8930 0 0 {name=l357 sig_type=std_logic lab=pbd}
C {lab_pin.sym} 1380 8960 0 0 {name=l358 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 8990 0 0 {name=l359 sig_type=std_logic lab=ybd}
C {lab_pin.sym} 1420 8960 0 0 {name=l360 sig_type=std_logic lab=vss}
T {MNBD: enable switch of the I_B reference, like MNEN} 1700 8940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 9120 0 0 {name=RBD w=0.5u l=185u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 9090 0 0 {name=l361 sig_type=std_logic lab=ybd}
C {lab_pin.sym} 0 9150 0 0 {name=l362 sig_type=std_logic lab=vss}
T {RBD: 96 kohm rppd: (vdd - Vsg(MPBD)) / RBD = 6.7 uA at tt, 4.5 uA at ss_cold, 8.9 uA at ff_cold (I_B 8.3 to 17 uA); quiet nodes at both ends} 300 9100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 9120 0 0 {name=MPBOF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 9090 0 0 {name=l363 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 9120 0 0 {name=l364 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 9150 0 0 {name=l365 sig_type=std_logic lab=pbd}
C {lab_pin.sym} 1420 9120 0 0 {name=l366 sig_type=std_logic lab=vdd}
T {MPBOF: pulls pbd to vdd when en = 0 (MPB off, the node defined); minimum size} 1700 9100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 9280 0 0 {name=CBD model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 9250 0 0 {name=l367 sig_type=std_logic lab=pbd}
C {lab_pin.sym} 0 9310 0 0 {name=l368 sig_type=std_logic lab=vdd}
T {CBD: 0.15 pF from pbd to vdd: filters RBD's and MPBD's noise (tau about 3 ns) and holds MPB's Vsg against the supply} 300 9260 0 0 0.2 0.2 {}
