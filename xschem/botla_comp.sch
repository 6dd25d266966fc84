v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {botla_comp: clocked comparator, out = 1 when inp (vdet) > inn (vhold) at the last evaluation. Each input drives only its own PMOS source follower at a constant current,} 0 -400 0 0 0.3 0.3 {}
T {so the gate charge that the held node sees does not depend on the other input: the held reference does not move when vdet makes its large inject step (R3). Two static NMOS} 0 -360 0 0 0.3 0.3 {}
T {preamplifier stages with rppd loads (gain about 30) ahead of an NMOS StrongARM keep its offset and kickback off the inputs. clk = 1 evaluates, clk = 0 resets o1, o2 to vdd;} 0 -320 0 0 0.3 0.3 {}
T {equal inverters on o1, o2 feed a NOR SR latch that holds out through the reset half. en = 0: every bias off and every inner node clamped to a rail (R2), latch forced to out = 0, no current.} 0 -280 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 120 0 0 {name=p4 lab=en}
C {opin.sym} -300 160 0 0 {name=p5 lab=out}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=IENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {IENP: en inverter, minimum size; enb drives the off-state clamps} 300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=IENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1380 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {IENN: en inverter pull-down, minimum size} 1700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MCBE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l9 sig_type=std_logic lab=cbr}
C {lab_pin.sym} -20 160 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 130 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {MCBE: enable switch of the bias branch (on while en = 1), 2u so its drop is a few mV} 300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 160 0 0 {name=RCB w=0.5u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 130 0 0 {name=l13 sig_type=std_logic lab=cbr}
C {lab_pin.sym} 1400 190 0 0 {name=l14 sig_type=std_logic lab=cbn}
T {RCB: 40 kohm rppd: (vdd - Vgs(MCB))/RCB, about 20 uA at tt (14 uA at ss_cold, 28 uA at ff_cold): enough current that the bias lines settle within about 20 ns of en rising (at 5 uA the follower bias took 120 ns, and the held zero level moved 20 mV while it settled); the loads are rppd too, so each stage's I x R drop is a resistor ratio times vdd - Vgs} 1700 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MCB l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l15 sig_type=std_logic lab=cbn}
C {lab_pin.sym} -20 320 0 0 {name=l16 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 20 350 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l18 sig_type=std_logic lab=vss}
T {MCB: NMOS bias diode 8u/1u, reference of the NMOS tails (1:1)} 300 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=MCBO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l19 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 1380 320 0 0 {name=l20 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 350 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 320 0 0 {name=l22 sig_type=std_logic lab=vss}
T {MCBO: pulls cbn to vss while en = 0: every NMOS tail off (R2)} 1700 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MCBN l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l23 sig_type=std_logic lab=cbp}
C {lab_pin.sym} -20 480 0 0 {name=l24 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 20 510 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l26 sig_type=std_logic lab=vss}
T {MCBN: 1:1 copy of the bias current into the PMOS bias diode} 300 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=MCBP l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l27 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1380 480 0 0 {name=l28 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1420 450 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 480 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {MCBP: PMOS bias diode 32u/4u in 8 um fingers, reference of the follower current sources, equal to MFTP and MFTN (1:1, about 20 uA); fingers within the kit's 10 um model range (with one 16 um and one 32 um finger, the earlier 2:1 copy gave 24 uA at ss_cold, not 40 uA)} 1700 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MCPO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l31 sig_type=std_logic lab=cbp}
C {lab_pin.sym} -20 640 0 0 {name=l32 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 610 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {MCPO: pulls cbp to vdd while en = 0: follower sources off (R2)} 300 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=MFTP l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l35 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1380 640 0 0 {name=l36 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1420 610 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 640 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {MFTP: current source of the inp follower, 32u/4u in 4 fingers, equal to MCBP: about 20 uA (less current, less Vsg on the followers and less gate tunnelling into the held input, see MFP); long, gm/I 7.8/V at tt, so its threshold mismatch moves the follower's Vsg by under 0.1 mV; Vsd at least 0.2 V with vhold up to 0.45 V at 1.08 V} 1700 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MFTN l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l39 sig_type=std_logic lab=fn}
C {lab_pin.sym} -20 800 0 0 {name=l40 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 20 770 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {MFTN: current source of the inn follower, equal to MFTP} 300 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MFP l=1u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 800 0 0 {name=l44 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1420 770 0 0 {name=l45 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1420 800 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {MFP: inp source follower, PMOS 400u/1u in 40 fingers (400 um2, 0.11 mV threshold sigma) at 20 uA, n-well at vdd. Sized for the held input (MFN): its gate tunnelling current, which the floating held node integrates, is 0.15 nA at ff_cold (0.51 nA for 400u/2u at the earlier bias; the held input then drifted 0.3 mV/us), and its gate capacitance is half that of 800u/1u, so the detector's hold switch settles vhold within the gain test's tracking window (selftest hold_step at ss_cold 0.26 mV, 1.57 mV with 800u/1u). At constant current its Vsg and so its gate charge are set by its own gate alone, and its gate-to-well capacitance (about 6 pF) goes to a fixed node, so a disturbance of its source returns within ns; with the well tied to the source that capacitance was bootstrapped and the held input took 150 ns to recover from a step of the other input} 1700 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MFN l=1u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 960 0 0 {name=l48 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 930 0 0 {name=l49 sig_type=std_logic lab=fn}
C {lab_pin.sym} 20 960 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {MFN: inn (held reference) follower, equal to MFP: the only device on vhold, its charge set by vhold alone (R3); its gate-to-well capacitance adds to the hold capacitor} 300 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 960 0 0 {name=MOFFP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l51 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1380 960 0 0 {name=l52 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 990 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 960 0 0 {name=l54 sig_type=std_logic lab=vss}
T {MOFFP: clamps fp to vss while en = 0 (R2)} 1700 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MOFFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l55 sig_type=std_logic lab=fn}
C {lab_pin.sym} -20 1120 0 0 {name=l56 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1150 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1120 0 0 {name=l58 sig_type=std_logic lab=vss}
T {MOFFN: clamps fn to vss while en = 0 (R2)} 300 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1120 0 0 {name=MA1 l=1u w=800u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 0 {name=l59 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1380 1120 0 0 {name=l60 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1420 1150 0 0 {name=l61 sig_type=std_logic lab=pt}
C {lab_pin.sym} 1420 1120 0 0 {name=l62 sig_type=std_logic lab=vss}
T {MA1: first-stage input (fp), NMOS 800u/1u in 80 fingers: 800 um2 for 0.14 mV threshold sigma; weak inversion, gm about 0.3 mS at 10 uA} 1700 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MA2 l=1u w=800u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l63 sig_type=std_logic lab=a2}
C {lab_pin.sym} -20 1280 0 0 {name=l64 sig_type=std_logic lab=fn}
C {lab_pin.sym} 20 1310 0 0 {name=l65 sig_type=std_logic lab=pt}
C {lab_pin.sym} 20 1280 0 0 {name=l66 sig_type=std_logic lab=vss}
T {MA2: first-stage input (fn), equal to MA1} 300 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1280 0 0 {name=MAT l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 0 {name=l67 sig_type=std_logic lab=pt}
C {lab_pin.sym} 1380 1280 0 0 {name=l68 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 1420 1310 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1280 0 0 {name=l70 sig_type=std_logic lab=vss}
T {MAT: first-stage tail, 1:1 with MCB: about 20 uA} 1700 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=RA1 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1470 0 0 {name=l72 sig_type=std_logic lab=a1}
T {RA1: first-stage load 20 kohm (rppd 1 x 77 um): 0.2 to 0.35 V drop over corners, gain about 6; 1 um width for matching} 300 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1440 0 0 {name=RA2 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1410 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1470 0 0 {name=l74 sig_type=std_logic lab=a2}
T {RA2: first-stage load, equal to RA1} 1700 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MOFPT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l75 sig_type=std_logic lab=pt}
C {lab_pin.sym} -20 1600 0 0 {name=l76 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1630 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l78 sig_type=std_logic lab=vss}
T {MOFPT: clamps pt to vss while en = 0 (R2)} 300 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MB1 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l79 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1380 1600 0 0 {name=l80 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1420 1630 0 0 {name=l81 sig_type=std_logic lab=pt2}
C {lab_pin.sym} 1420 1600 0 0 {name=l82 sig_type=std_logic lab=vss}
T {MB1: second-stage input 80u/1u in 8 fingers, gate a2 (inp > inn makes a1 < a2, so b1 < b2): its mismatch divided by the first stage's gain is 0.10 mV, which pays for the smaller followers' 0.16 mV; its gate adds to CA1 on the a nodes} 1700 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MB2 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l83 sig_type=std_logic lab=b2}
C {lab_pin.sym} -20 1760 0 0 {name=l84 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 1790 0 0 {name=l85 sig_type=std_logic lab=pt2}
C {lab_pin.sym} 20 1760 0 0 {name=l86 sig_type=std_logic lab=vss}
T {MB2: second-stage input, equal to MB1, gate a1} 300 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1760 0 0 {name=MBT l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1730 0 0 {name=l87 sig_type=std_logic lab=pt2}
C {lab_pin.sym} 1380 1760 0 0 {name=l88 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 1420 1790 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1760 0 0 {name=l90 sig_type=std_logic lab=vss}
T {MBT: second-stage tail, 1:1 with MCB: about 20 uA} 1700 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1920 0 0 {name=RB1 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1890 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1950 0 0 {name=l92 sig_type=std_logic lab=b1}
T {RB1: second-stage load 20 kohm, as RA1: b1, b2 sit 0.2 to 0.35 V under vdd, the StrongARM's input common mode} 300 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1920 0 0 {name=RB2 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1890 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1950 0 0 {name=l94 sig_type=std_logic lab=b2}
T {RB2: second-stage load, equal to RB1} 1700 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MOFPT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l95 sig_type=std_logic lab=pt2}
C {lab_pin.sym} -20 2080 0 0 {name=l96 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 2050 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2080 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {MOFPT2: clamps pt2 to vdd while en = 0 (R2), PMOS: with the first stage off, a1 and a2 rest at vdd through RA1 and RA2, so a clamp of pt2 to vss turned MB1 and MB2 fully on and RB1, RB2 drew about 50 uA each from vdd in receive mode and power-down (102 uA at tt); with pt2 at vdd, MB1 and MB2 have no Vgs} 300 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2080 0 0 {name=ICK1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2110 0 0 {name=l99 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1380 2080 0 0 {name=l100 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1420 2050 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2080 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {ICK1P: clock buffer stage 1: the comparator loads the sequencer's clock with one small inverter} 1700 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=ICK1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l103 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 2240 0 0 {name=l104 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 2270 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2240 0 0 {name=l106 sig_type=std_logic lab=vss}
T {ICK1N: clock buffer stage 1 pull-down} 300 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2240 0 0 {name=ICK2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 0 {name=l107 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1380 2240 0 0 {name=l108 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1420 2210 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2240 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {ICK2P: clock buffer stage 2: ck drives the StrongARM tail and reset switches} 1700 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=ICK2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l111 sig_type=std_logic lab=ck}
C {lab_pin.sym} -20 2400 0 0 {name=l112 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 2430 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l114 sig_type=std_logic lab=vss}
T {ICK2N: clock buffer stage 2 pull-down} 300 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=MST l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 0 {name=l115 sig_type=std_logic lab=st}
C {lab_pin.sym} 1380 2400 0 0 {name=l116 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1420 2430 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2400 0 0 {name=l118 sig_type=std_logic lab=vss}
T {MST: StrongARM tail 4u/0.13u (on while clk = 1)} 1700 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2560 0 0 {name=MI1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l119 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 2560 0 0 {name=l120 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 2590 0 0 {name=l121 sig_type=std_logic lab=st}
C {lab_pin.sym} 20 2560 0 0 {name=l122 sig_type=std_logic lab=vss}
T {MI1: StrongARM input 8u/0.5u, gate b2: inp > inn makes b2 > b1, so x1 and then o1 fall first} 300 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2560 0 0 {name=MI2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2530 0 0 {name=l123 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1380 2560 0 0 {name=l124 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1420 2590 0 0 {name=l125 sig_type=std_logic lab=st}
C {lab_pin.sym} 1420 2560 0 0 {name=l126 sig_type=std_logic lab=vss}
T {MI2: StrongARM input, equal to MI1, gate b1} 1700 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2720 0 0 {name=MN1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2690 0 0 {name=l127 sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 2720 0 0 {name=l128 sig_type=std_logic lab=o2}
C {lab_pin.sym} 20 2750 0 0 {name=l129 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 2720 0 0 {name=l130 sig_type=std_logic lab=vss}
T {MN1: cross-coupled NMOS 4u/0.5u: L = 0.5 um for matching} 300 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2720 0 0 {name=MN2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2690 0 0 {name=l131 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1380 2720 0 0 {name=l132 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1420 2750 0 0 {name=l133 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1420 2720 0 0 {name=l134 sig_type=std_logic lab=vss}
T {MN2: cross-coupled NMOS, equal to MN1} 1700 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=MX1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2910 0 0 {name=l135 sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 2880 0 0 {name=l136 sig_type=std_logic lab=o2}
C {lab_pin.sym} 20 2850 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2880 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {MX1: cross-coupled PMOS 4u/0.5u} 300 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2880 0 0 {name=MX2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2910 0 0 {name=l139 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1380 2880 0 0 {name=l140 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1420 2850 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2880 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {MX2: cross-coupled PMOS, equal to MX1} 1700 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3040 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3070 0 0 {name=l143 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 3040 0 0 {name=l144 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 3010 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3040 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {MR1: reset switch of x1 (to vdd while clk = 0), minimum} 300 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3040 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3070 0 0 {name=l147 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1380 3040 0 0 {name=l148 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1420 3010 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 3040 0 0 {name=l150 sig_type=std_logic lab=vdd}
T {MR2: reset switch of x2, minimum} 1700 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3230 0 0 {name=l151 sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 3200 0 0 {name=l152 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 3170 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3200 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {MR3: reset switch of o1, minimum} 300 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3200 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3230 0 0 {name=l155 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1380 3200 0 0 {name=l156 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1420 3170 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 3200 0 0 {name=l158 sig_type=std_logic lab=vdd}
T {MR4: reset switch of o2, minimum} 1700 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3360 0 0 {name=IO1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3390 0 0 {name=l159 sig_type=std_logic lab=o1b}
C {lab_pin.sym} -20 3360 0 0 {name=l160 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 3330 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3360 0 0 {name=l162 sig_type=std_logic lab=vdd}
T {IO1P: output inverter of o1, minimum size: o1 and o2 each see one equal inverter, so the latch's switching does not load one side of the StrongARM more than the other} 300 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3360 0 0 {name=IO1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3330 0 0 {name=l163 sig_type=std_logic lab=o1b}
C {lab_pin.sym} 1380 3360 0 0 {name=l164 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1420 3390 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 3360 0 0 {name=l166 sig_type=std_logic lab=vss}
T {IO1N: output inverter of o1, pull-down} 1700 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3520 0 0 {name=IO2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3550 0 0 {name=l167 sig_type=std_logic lab=o2b}
C {lab_pin.sym} -20 3520 0 0 {name=l168 sig_type=std_logic lab=o2}
C {lab_pin.sym} 20 3490 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3520 0 0 {name=l170 sig_type=std_logic lab=vdd}
T {IO2P: output inverter of o2, equal to IO1P} 300 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3520 0 0 {name=IO2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3490 0 0 {name=l171 sig_type=std_logic lab=o2b}
C {lab_pin.sym} 1380 3520 0 0 {name=l172 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1420 3550 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 3520 0 0 {name=l174 sig_type=std_logic lab=vss}
T {IO2N: output inverter of o2, pull-down} 1700 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3680 0 0 {name=L1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3710 0 0 {name=l175 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 3680 0 0 {name=l176 sig_type=std_logic lab=o1b}
C {lab_pin.sym} 20 3650 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3680 0 0 {name=l178 sig_type=std_logic lab=vdd}
T {L1P: NOR SR latch qn = nor(o1b, q): o1b rising (inp > inn) sets qn = 0; PMOS 2u for the series stack} 300 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3680 0 0 {name=L2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3710 0 0 {name=l179 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1380 3680 0 0 {name=l180 sig_type=std_logic lab=q}
C {lab_pin.sym} 1420 3650 0 0 {name=l181 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1420 3680 0 0 {name=l182 sig_type=std_logic lab=vdd}
T {L2P: NOR2 series pull-up (q)} 1700 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3840 0 0 {name=L1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3810 0 0 {name=l183 sig_type=std_logic lab=qn}
C {lab_pin.sym} -20 3840 0 0 {name=l184 sig_type=std_logic lab=o1b}
C {lab_pin.sym} 20 3870 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3840 0 0 {name=l186 sig_type=std_logic lab=vss}
T {L1N: NOR2 pull-down (o1b)} 300 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3840 0 0 {name=L2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3810 0 0 {name=l187 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1380 3840 0 0 {name=l188 sig_type=std_logic lab=q}
C {lab_pin.sym} 1420 3870 0 0 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 3840 0 0 {name=l190 sig_type=std_logic lab=vss}
T {L2N: NOR2 pull-down (q)} 1700 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=L3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4030 0 0 {name=l191 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 4000 0 0 {name=l192 sig_type=std_logic lab=o2b}
C {lab_pin.sym} 20 3970 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4000 0 0 {name=l194 sig_type=std_logic lab=vdd}
T {L3P: NOR3 q = nor(o2b, enb, qn): en = 0 forces q = 0, qn = 1, out = 0 (defined state when disabled); PMOS 2u, equal to L1P on o2b} 300 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4000 0 0 {name=L4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 4030 0 0 {name=l195 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1380 4000 0 0 {name=l196 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 3970 0 0 {name=l197 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 4000 0 0 {name=l198 sig_type=std_logic lab=vdd}
T {L4P: NOR3 series pull-up (enb)} 1700 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4160 0 0 {name=L5P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4190 0 0 {name=l199 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 4160 0 0 {name=l200 sig_type=std_logic lab=qn}
C {lab_pin.sym} 20 4130 0 0 {name=l201 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 4160 0 0 {name=l202 sig_type=std_logic lab=vdd}
T {L5P: NOR3 series pull-up (qn)} 300 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4160 0 0 {name=L3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4130 0 0 {name=l203 sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 4160 0 0 {name=l204 sig_type=std_logic lab=o2b}
C {lab_pin.sym} 1420 4190 0 0 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 4160 0 0 {name=l206 sig_type=std_logic lab=vss}
T {L3N: NOR3 pull-down (o2b), equal to L1N} 1700 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4320 0 0 {name=L4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4290 0 0 {name=l207 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 4320 0 0 {name=l208 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 4350 0 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4320 0 0 {name=l210 sig_type=std_logic lab=vss}
T {L4N: NOR3 pull-down (enb)} 300 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4320 0 0 {name=L5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4290 0 0 {name=l211 sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 4320 0 0 {name=l212 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1420 4350 0 0 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 4320 0 0 {name=l214 sig_type=std_logic lab=vss}
T {L5N: NOR3 pull-down (qn)} 1700 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4480 0 0 {name=IOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4510 0 0 {name=l215 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 4480 0 0 {name=l216 sig_type=std_logic lab=qn}
C {lab_pin.sym} 20 4450 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4480 0 0 {name=l218 sig_type=std_logic lab=vdd}
T {IOP: output buffer out = not qn: isolates the latch from the sequencer's input} 300 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4480 0 0 {name=ION l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4450 0 0 {name=l219 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 4480 0 0 {name=l220 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1420 4510 0 0 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 4480 0 0 {name=l222 sig_type=std_logic lab=vss}
T {ION: output buffer pull-down} 1700 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4640 0 0 {name=CB1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4610 0 0 {name=l223 sig_type=std_logic lab=b1}
C {lab_pin.sym} 0 4670 0 0 {name=l224 sig_type=std_logic lab=vss}
T {CB1: 0.2 pF MIM (14 x 14 um) on b1, bottom plate on vss: the StrongARM's input devices kick b1 and b2 by about 1 V each clock through their gate capacitance onto the 20 kohm loads, and that kick came back through MB and MA to the followers and the held input (its per-cycle swing at ff_cold: 6 mV without, 1.2 mV with; the held step in comp_offset 0.71 mV without, 0.48 mV with); the b pole, 20 kohm x 0.25 pF = 5 ns, stays under the 15.6 ns half cycle} 300 4620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 4640 0 0 {name=CB2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 4610 0 0 {name=l225 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1400 4670 0 0 {name=l226 sig_type=std_logic lab=vss}
T {CB2: equal to CB1, on b2} 1700 4620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4800 0 0 {name=CA1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4770 0 0 {name=l227 sig_type=std_logic lab=a1}
C {lab_pin.sym} 0 4830 0 0 {name=l228 sig_type=std_logic lab=vss}
T {CA1: 0.3 pF MIM (14 x 14 um) on a1, bottom plate on vss: once the other input has stepped up by 0.5 V, MB1 runs in triode and passes the StrongARM's kick on b1 to a2 (40 mV a cycle at ff_cold), and MA2's gate-to-drain capacitance hands it to fn and the held input; with CA1, CA2, CF1, CF2 and MB1, MB2 at 80u the held-input step in comp_offset at ff_cold is 0.24 mV (0.29 without CA); the a pole, 20 kohm x about 0.8 pF = 16 ns, still settles within the 31 ns cycle} 300 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 4800 0 0 {name=CA2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 4770 0 0 {name=l229 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1400 4830 0 0 {name=l230 sig_type=std_logic lab=vss}
T {CA2: equal to CA1, on a2} 1700 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4960 0 0 {name=CF1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4930 0 0 {name=l231 sig_type=std_logic lab=fp}
C {lab_pin.sym} 0 4990 0 0 {name=l232 sig_type=std_logic lab=vss}
T {CF1: 1 pF MIM (26 x 26 um) on fp, bottom plate on vss: with its twin on fn it divides the charge that MA2 couples into fn each cycle, so less of it reaches the held input through MFN's gate; the follower's own pole, 1.3 pF over about 0.6 mS, stays near 2 ns} 300 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 4960 0 0 {name=CF2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 4930 0 0 {name=l233 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1400 4990 0 0 {name=l234 sig_type=std_logic lab=vss}
T {CF2: equal to CF1, on fn} 1700 4940 0 0 0.2 0.2 {}
