v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -300 0 0 {name=p_en lab=en}
C {iopin.sym} -900 -270 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -900 -240 0 0 {name=p_vss lab=vss}
C {opin.sym} -900 -210 0 0 {name=p_vg lab=vg}
C {opin.sym} -900 -180 0 0 {name=p_vcas lab=vcas}
C {iopin.sym} -900 -150 0 0 {name=p_ibdet lab=ibdet}
T {botla_bias: constant-gm beta multiplier for botla_lna, with start-up and power-down (IHP SG13G2, sg13_lv)} -900 -500 0 0 0.4 0.4 {}
T {The multiplier reference Ma is itself the replica of M1 (same L and 4 um finger, 1/24 of its width), cascoded by Mac at vcas} -900 -460 0 0 0.3 0.3 {}
T {so that it sits at the LNA drain voltage: I(M1) = 24 I(Ma), gm(M1) = 24 gm(Ma), gm(Ma) ~ (2/R_B)(1 - 1/sqrt(4)) (square law).} -900 -430 0 0 0.3 0.3 {}
T {en = 1: on. en = 0: pg to vdd, vgi and nd to vss (vg follows through Rrc), start-up held off; vcas rests at vdd through Ry.} -900 -400 0 0 0.3 0.3 {}
T {Currents at tt 1.2 V: Pb 50 uA, Pa 100 uA, Pd 20 uA, Mcs 20 uA, start-up < 1 uA: 0.19 mA from vdd, plus the 20 uA ibdet sink.} -900 -370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -200 0 0 {name=Mip l=0.13u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} -680 -170 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -720 -200 0 1 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} -680 -230 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {Mip/Min: enable inverter, minimum L,} -640 -240 0 0 0.2 0.2 {}
T {only drives four small gates.} -640 -226 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -80 0 0 {name=Min l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} -680 -110 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} -720 -80 0 1 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} -680 -50 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 -80 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 80 0 0 {name=Mpd1 l=0.13u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} -680 110 0 0 {name=l9 sig_type=std_logic lab=pg}
C {lab_pin.sym} -720 80 0 1 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} -680 50 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 80 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {Mpd1: en = 0 pulls the mirror gate pg to vdd (all PMOS off);} -640 40 0 0 0.2 0.2 {}
T {1u/0.13u overpowers the 50 uA diode Pb.} -640 54 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 220 0 0 {name=Mpd2 l=0.13u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} -680 190 0 0 {name=l13 sig_type=std_logic lab=vgi}
C {lab_pin.sym} -720 220 0 1 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} -680 250 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 220 0 0 {name=l16 sig_type=std_logic lab=vss}
T {Mpd2: en = 0 pulls vgi (and so vg and the LNA gates) to vss.} -640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 360 0 0 {name=Mpd4 l=0.13u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} -680 330 0 0 {name=l17 sig_type=std_logic lab=nd}
C {lab_pin.sym} -720 360 0 1 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} -680 390 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 360 0 0 {name=l20 sig_type=std_logic lab=vss}
T {Mpd4: en = 0 turns the ibdet and vcas sinks off.} -640 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=Pb l=0.5u w=20u ng=5 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} -180 -170 0 0 {name=l21 sig_type=std_logic lab=pg}
C {lab_pin.sym} -220 -200 0 1 {name=l22 sig_type=std_logic lab=pg}
C {lab_pin.sym} -180 -230 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {Pb: mirror diode, 5 fingers of 4u/0.5u at 10 uA each (50 uA);} -140 -240 0 0 0.2 0.2 {}
T {wide fingers for a low Vsd(sat), L = 0.5u for output resistance.} -140 -226 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -60 0 0 {name=Pa l=0.5u w=40u ng=10 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} -180 -30 0 0 {name=l25 sig_type=std_logic lab=vgi}
C {lab_pin.sym} -220 -60 0 1 {name=l26 sig_type=std_logic lab=pg}
C {lab_pin.sym} -180 -90 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -60 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {Pa: 10 fingers, 2x Pb: 100 uA into the replica Ma} -140 -100 0 0 0.2 0.2 {}
T {(25 uA/um, the LNA current density).} -140 -86 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 80 0 0 {name=Pd l=0.5u w=8u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} -180 110 0 0 {name=l29 sig_type=std_logic lab=nd}
C {lab_pin.sym} -220 80 0 1 {name=l30 sig_type=std_logic lab=pg}
C {lab_pin.sym} -180 50 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 80 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {Pd: 2 fingers, 20 uA into the NMOS diode Mdd.} -140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=Mac l=0.13u w=4u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 420 -230 0 0 {name=l33 sig_type=std_logic lab=vgi}
C {lab_pin.sym} 380 -200 0 1 {name=l34 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 420 -170 0 0 {name=l35 sig_type=std_logic lab=na}
C {lab_pin.sym} 420 -200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {Mac: 1/24 replica of the cascode M2 (one 4 um finger), gate at vcas:} 460 -240 0 0 0.2 0.2 {}
T {puts Ma at the Vds of M1 (within 15 mV), so I(M1)/I(Ma) = 24 over corners.} 460 -226 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=Ma l=0.13u w=4u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 420 -90 0 0 {name=l37 sig_type=std_logic lab=na}
C {lab_pin.sym} 380 -60 0 1 {name=l38 sig_type=std_logic lab=vgi}
C {lab_pin.sym} 420 -30 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -60 0 0 {name=l40 sig_type=std_logic lab=vss}
T {Ma: replica of M1, same L and 4 um finger, 1/24 of its 96 um, at 100 uA;} 460 -100 0 0 0.2 0.2 {}
T {diode-connected through Mac (gate = vgi = drain of Mac).} 460 -86 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=Mb l=0.13u w=16u ng=4 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 420 50 0 0 {name=l41 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 80 0 1 {name=l42 sig_type=std_logic lab=vgi}
C {lab_pin.sym} 420 110 0 0 {name=l43 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 80 0 0 {name=l44 sig_type=std_logic lab=vss}
T {Mb: 4 fingers at half the current of Ma: density ratio K = 8;} 460 40 0 0 0.2 0.2 {}
T {K = 8 rather than 4 puts 0.15 V on R_B, so a Vth mismatch of Ma against Mb} 460 54 0 0 0.2 0.2 {}
T {moves the current less (sigma 5.2 % against 7.0 % over 20 samples).} 460 68 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=RB w=2e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l45 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 230 0 0 {name=l46 sig_type=std_logic lab=vss}
T {R_B rppd 2u x 23u = 3.0 kohm: sets 100 uA in Ma (2.4 mA in M1) at tt;} 480 160 0 0 0.2 0.2 {}
T {gm(M1) ~ 2N(1 - 1/sqrt(K))/R_B, so LNA gain ~ RL/R_B; 2 um wide for matching.} 480 174 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 -200 0 0 {name=Ry w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -230 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -170 0 0 {name=l48 sig_type=std_logic lab=vcas}
T {Ry rppd 1u x 15u = 3.9 kohm at 20 uA: vcas = vdd - 0.08 V,} 1080 -240 0 0 0.2 0.2 {}
T {so vcas follows the load side: Vds - Vdsat is 0.12 V (M1) and 0.23 V (M2)} 1080 -226 0 0 0.2 0.2 {}
T {at ss_hot 1.08 V, and the headroom grows with vdd on both.} 1080 -212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=Mcs l=2u w=4u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1020 -90 0 0 {name=l49 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 980 -60 0 1 {name=l50 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1020 -30 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -60 0 0 {name=l52 sig_type=std_logic lab=vss}
T {Mcs: 20 uA sink for Ry, matched to Mdd (4u/2u).} 1060 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 80 0 0 {name=Ccas w=30e-6 l=30e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1020 50 0 0 {name=l53 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1020 110 0 0 {name=l54 sig_type=std_logic lab=vss}
T {Ccas cap_cmim 30u x 30u = 1.35 pF: cascode gates at RF ground} 1080 40 0 0 0.2 0.2 {}
T {(48 ohm at 2.44 GHz, corner 30 MHz with Ry).} 1080 54 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=Mdd l=2u w=4u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1620 -230 0 0 {name=l55 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1580 -200 0 1 {name=l56 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1620 -170 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -200 0 0 {name=l58 sig_type=std_logic lab=vss}
T {Mdd: NMOS diode for the 20 uA sinks; 4u/2u (Vov about 0.1 V):} 1660 -240 0 0 0.2 0.2 {}
T {long L for output resistance, Vdsat small enough for ibdet down to 0.3 V.} 1660 -226 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -60 0 0 {name=Mds l=2u w=4u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1620 -90 0 0 {name=l59 sig_type=std_logic lab=ibdet}
C {lab_pin.sym} 1580 -60 0 1 {name=l60 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1620 -30 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -60 0 0 {name=l62 sig_type=std_logic lab=vss}
T {Mds: the detector bias sink, 20 uA at tt (19 uA at 0.3 V drain).} 1660 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 80 0 0 {name=Msp l=10u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1620 110 0 0 {name=l63 sig_type=std_logic lab=su}
C {lab_pin.sym} 1580 80 0 1 {name=l64 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 50 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 80 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {Msp: weak pull-up of su (0.5u/10u, under 1 uA) while en = 1.} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=Msn l=0.13u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1620 190 0 0 {name=l67 sig_type=std_logic lab=su}
C {lab_pin.sym} 1580 220 0 1 {name=l68 sig_type=std_logic lab=vgi}
C {lab_pin.sym} 1620 250 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 220 0 0 {name=l70 sig_type=std_logic lab=vss}
T {Msn: pulls su low once vgi is up (bias running): start-up off.} 1660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 360 0 0 {name=Msi l=0.13u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1620 330 0 0 {name=l71 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1580 360 0 1 {name=l72 sig_type=std_logic lab=su}
C {lab_pin.sym} 1620 390 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 360 0 0 {name=l74 sig_type=std_logic lab=vss}
T {Msi: while su is high (no current) it pulls pg low, forcing current} 1660 320 0 0 0.2 0.2 {}
T {into the loop; without it the bias stays at zero after en rises.} 1660 334 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=Msz l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1620 470 0 0 {name=l75 sig_type=std_logic lab=su}
C {lab_pin.sym} 1580 500 0 1 {name=l76 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 530 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 500 0 0 {name=l78 sig_type=std_logic lab=vss}
T {Msz: en = 0 holds su low, so the start-up cannot fight the power-down.} 1660 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2220 -200 0 0 {name=Rrc w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 -230 0 0 {name=l79 sig_type=std_logic lab=vgi}
C {lab_pin.sym} 2220 -170 0 0 {name=l80 sig_type=std_logic lab=vg}
T {Rrc rppd 0.5u x 40u = 21 kohm: the R of the RC into the balun centre tap} 2280 -240 0 0 0.2 0.2 {}
T {(C is the centre-tap cap_cmim in botla_rx): filters the bias noise,} 2280 -226 0 0 0.2 0.2 {}
T {carries no DC (gates only).} 2280 -212 0 0 0.2 0.2 {}
T {Wire loads: none here. The drawn layout (layout/botla_bias.tcl) is extracted with its capacitance, which stands in for them.} 2800 -420 0 0 0.25 0.25 {}
