v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {botla_comp: clocked comparator, out = 1 when inp (vdet) > inn (vhold) at the last evaluation. Two static PMOS preamplifier stages (gain about 30 at tt)} 0 -400 0 0 0.3 0.3 {}
T {ahead of a PMOS-input StrongARM: the large first pair sets the offset, and the static stages keep the StrongARM's kickback off the hold capacitor (DR9).} 0 -360 0 0 0.3 0.3 {}
T {clk = 1 evaluates, clk = 0 resets the StrongARM to 0; the NAND SR latch holds out through the reset half. en = 0: bias off, latch forced to out = 0, no current.} 0 -320 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 120 0 0 {name=p4 lab=en}
C {opin.sym} -300 160 0 0 {name=p5 lab=out}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=cbp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {MCB: bias diode 2u/1u; its current (vdd - Vsg)/RCB is about 5 uA} 300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MCBE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l5 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1380 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 30 0 0 {name=l7 sig_type=std_logic lab=cbr}
C {lab_pin.sym} 1420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {MCBE: enable switch in the bias branch (NMOS, gate en)} 1700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=RCB w=0.5u l=230u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l9 sig_type=std_logic lab=cbr}
C {lab_pin.sym} 0 190 0 0 {name=l10 sig_type=std_logic lab=vss}
T {RCB: 117 kohm rppd sets the bias current} 300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=MCBO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 0 {name=l11 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1380 160 0 0 {name=l12 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 130 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 160 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {MCBO: pulls cbp to vdd when en = 0: preamplifiers off} 1700 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPT l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l15 sig_type=std_logic lab=pt}
C {lab_pin.sym} -20 320 0 0 {name=l16 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 20 290 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {MPT: first-stage tail, 8u/1u = 4x the bias diode: about 20 uA} 300 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=MPA1 l=1u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 350 0 0 {name=l19 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1380 320 0 0 {name=l20 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1420 290 0 0 {name=l21 sig_type=std_logic lab=pt}
C {lab_pin.sym} 1420 320 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {MPA1: first-stage input (inp), PMOS 240u/1u in 24 fingers: 240 um2 keeps the pair's threshold mismatch near 0.2 mV (1 sigma); weak inversion so the tail fits above inputs up to 0.45 V at 1.08 V} 1700 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPA2 l=1u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l23 sig_type=std_logic lab=a2}
C {lab_pin.sym} -20 480 0 0 {name=l24 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 450 0 0 {name=l25 sig_type=std_logic lab=pt}
C {lab_pin.sym} 20 480 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {MPA2: first-stage input (inn), equal to MPA1} 300 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 480 0 0 {name=RL1 w=1u l=156u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 450 0 0 {name=l27 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1400 510 0 0 {name=l28 sig_type=std_logic lab=vss}
T {RL1: first-stage load 40 kohm (rppd 1 x 156 um): output common mode about 0.25 to 0.45 V; 1 um width halves the load mismatch} 1700 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=RL2 w=1u l=156u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 0 {name=l29 sig_type=std_logic lab=a2}
C {lab_pin.sym} 0 670 0 0 {name=l30 sig_type=std_logic lab=vss}
T {RL2: first-stage load, equal to RL1} 300 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=MPT2 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l31 sig_type=std_logic lab=pt2}
C {lab_pin.sym} 1380 640 0 0 {name=l32 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1420 610 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 640 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {MPT2: second-stage tail 6u/1u, about 15 uA} 1700 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPB1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l35 sig_type=std_logic lab=b1}
C {lab_pin.sym} -20 800 0 0 {name=l36 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 770 0 0 {name=l37 sig_type=std_logic lab=pt2}
C {lab_pin.sym} 20 800 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {MPB1: second-stage input, 10u/1u: its mismatch divided by the first stage's gain of 6 is under 0.1 mV} 300 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MPB2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l39 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1380 800 0 0 {name=l40 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1420 770 0 0 {name=l41 sig_type=std_logic lab=pt2}
C {lab_pin.sym} 1420 800 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {MPB2: second-stage input, equal to MPB1} 1700 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RM1 w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=l43 sig_type=std_logic lab=b1}
C {lab_pin.sym} 0 990 0 0 {name=l44 sig_type=std_logic lab=vss}
T {RM1: second-stage load 51 kohm (rppd 0.5 x 100 um): output about 0.2 to 0.35 V, the StrongARM's input common mode} 300 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 960 0 0 {name=RM2 w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 930 0 0 {name=l45 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1400 990 0 0 {name=l46 sig_type=std_logic lab=vss}
T {RM2: second-stage load, equal to RM1} 1700 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=ICK1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l47 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 1120 0 0 {name=l48 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1090 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1120 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {ICK1P: clock inverter, clkb gates the StrongARM tail and reset switches} 300 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1120 0 0 {name=ICK1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 0 {name=l51 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1380 1120 0 0 {name=l52 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1420 1150 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1120 0 0 {name=l54 sig_type=std_logic lab=vss}
T {ICK1N: clock inverter pull-down} 1700 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MST l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l55 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 1280 0 0 {name=l56 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 1250 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1280 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {MST: StrongARM tail 2u/0.13u (PMOS, on while clk = 1): small current slows regeneration so the input pair integrates longer than the latch's offset} 300 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1280 0 0 {name=MI1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1310 0 0 {name=l59 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1380 1280 0 0 {name=l60 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1420 1250 0 0 {name=l61 sig_type=std_logic lab=st}
C {lab_pin.sym} 1420 1280 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {MI1: StrongARM input 8u/0.5u, gate b2 (polarity: inp > inn makes b2 < b1, so o1 wins)} 1700 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MI2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l63 sig_type=std_logic lab=x2}
C {lab_pin.sym} -20 1440 0 0 {name=l64 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 1410 0 0 {name=l65 sig_type=std_logic lab=st}
C {lab_pin.sym} 20 1440 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {MI2: StrongARM input, equal to MI1, gate b1} 300 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1440 0 0 {name=MX1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l67 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1380 1440 0 0 {name=l68 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1420 1410 0 0 {name=l69 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1420 1440 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {MX1: cross-coupled PMOS 4u/0.5u: L = 0.5 um for matching} 1700 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MX2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l71 sig_type=std_logic lab=o2}
C {lab_pin.sym} -20 1600 0 0 {name=l72 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 1570 0 0 {name=l73 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 1600 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {MX2: cross-coupled PMOS, equal to MX1} 300 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l75 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1380 1600 0 0 {name=l76 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1420 1630 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1600 0 0 {name=l78 sig_type=std_logic lab=vss}
T {MN1: cross-coupled NMOS 2u/0.5u} 1700 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l79 sig_type=std_logic lab=o2}
C {lab_pin.sym} -20 1760 0 0 {name=l80 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 1790 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1760 0 0 {name=l82 sig_type=std_logic lab=vss}
T {MN2: cross-coupled NMOS, equal to MN1} 300 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1760 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1730 0 0 {name=l83 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1380 1760 0 0 {name=l84 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1420 1790 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1760 0 0 {name=l86 sig_type=std_logic lab=vss}
T {MR1: reset switch of x1 (to vss while clk = 0), minimum} 1700 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l87 sig_type=std_logic lab=x2}
C {lab_pin.sym} -20 1920 0 0 {name=l88 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 1950 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1920 0 0 {name=l90 sig_type=std_logic lab=vss}
T {MR2: reset switch of x2, minimum} 300 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1920 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1890 0 0 {name=l91 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1380 1920 0 0 {name=l92 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1420 1950 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1920 0 0 {name=l94 sig_type=std_logic lab=vss}
T {MR3: reset switch of o1, minimum} 1700 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l95 sig_type=std_logic lab=o2}
C {lab_pin.sym} -20 2080 0 0 {name=l96 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 2110 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2080 0 0 {name=l98 sig_type=std_logic lab=vss}
T {MR4: reset switch of o2, minimum} 300 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2080 0 0 {name=IO1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2110 0 0 {name=l99 sig_type=std_logic lab=o1b}
C {lab_pin.sym} 1380 2080 0 0 {name=l100 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1420 2050 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2080 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {IO1P: output inverter of o1, minimum size; equal load on o1 and o2} 1700 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=IO1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l103 sig_type=std_logic lab=o1b}
C {lab_pin.sym} -20 2240 0 0 {name=l104 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 2270 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2240 0 0 {name=l106 sig_type=std_logic lab=vss}
T {IO1N: output inverter pull-down} 300 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2240 0 0 {name=IO2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 0 {name=l107 sig_type=std_logic lab=o2b}
C {lab_pin.sym} 1380 2240 0 0 {name=l108 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1420 2210 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2240 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {IO2P: output inverter of o2, minimum size} 1700 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=IO2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l111 sig_type=std_logic lab=o2b}
C {lab_pin.sym} -20 2400 0 0 {name=l112 sig_type=std_logic lab=o2}
C {lab_pin.sym} 20 2430 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l114 sig_type=std_logic lab=vss}
T {IO2N: output inverter pull-down} 300 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2400 0 0 {name=Q1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2430 0 0 {name=l115 sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 2400 0 0 {name=l116 sig_type=std_logic lab=o1b}
C {lab_pin.sym} 1420 2370 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2400 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {Q1P: NAND SR latch, q = nand(o1b, qb), minimum size} 1700 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2560 0 0 {name=Q2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2590 0 0 {name=l119 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 2560 0 0 {name=l120 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 2530 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2560 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {Q2P: NAND SR latch pull-up} 300 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2560 0 0 {name=Q1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2530 0 0 {name=l123 sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 2560 0 0 {name=l124 sig_type=std_logic lab=o1b}
C {lab_pin.sym} 1420 2590 0 0 {name=l125 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1420 2560 0 0 {name=l126 sig_type=std_logic lab=vss}
T {Q1N: NAND SR latch pull-down, 1u} 1700 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2720 0 0 {name=Q2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2690 0 0 {name=l127 sig_type=std_logic lab=nq}
C {lab_pin.sym} -20 2720 0 0 {name=l128 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 2750 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2720 0 0 {name=l130 sig_type=std_logic lab=vss}
T {Q2N: NAND SR latch pull-down, 1u} 300 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2720 0 0 {name=B1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2750 0 0 {name=l131 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1380 2720 0 0 {name=l132 sig_type=std_logic lab=o2b}
C {lab_pin.sym} 1420 2690 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2720 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {B1P: 3-input NAND qb = nand(o2b, q, en): en = 0 forces qb = 1, out = 0 (defined state when disabled)} 1700 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=B2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2910 0 0 {name=l135 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 2880 0 0 {name=l136 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 2850 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2880 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {B2P: 3-input NAND pull-up} 300 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2880 0 0 {name=B3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2910 0 0 {name=l139 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1380 2880 0 0 {name=l140 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 2850 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2880 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {B3P: 3-input NAND pull-up (en)} 1700 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3040 0 0 {name=B1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3010 0 0 {name=l143 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 3040 0 0 {name=l144 sig_type=std_logic lab=o2b}
C {lab_pin.sym} 20 3070 0 0 {name=l145 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 20 3040 0 0 {name=l146 sig_type=std_logic lab=vss}
T {B1N: 3-input NAND pull-down, 1.5u for the stack} 300 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3040 0 0 {name=B2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3010 0 0 {name=l147 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1380 3040 0 0 {name=l148 sig_type=std_logic lab=q}
C {lab_pin.sym} 1420 3070 0 0 {name=l149 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1420 3040 0 0 {name=l150 sig_type=std_logic lab=vss}
T {B2N: 3-input NAND pull-down} 1700 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=B3N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l151 sig_type=std_logic lab=nb2}
C {lab_pin.sym} -20 3200 0 0 {name=l152 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 3230 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3200 0 0 {name=l154 sig_type=std_logic lab=vss}
T {B3N: 3-input NAND pull-down (en)} 300 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3200 0 0 {name=IOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3230 0 0 {name=l155 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 3200 0 0 {name=l156 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1420 3170 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 3200 0 0 {name=l158 sig_type=std_logic lab=vdd}
T {IOP: output buffer out = not qb: isolates the latch from the sequencer's input} 1700 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3360 0 0 {name=ION l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 0 {name=l159 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 3360 0 0 {name=l160 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 3390 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3360 0 0 {name=l162 sig_type=std_logic lab=vss}
T {ION: output buffer pull-down} 300 3340 0 0 0.2 0.2 {}
