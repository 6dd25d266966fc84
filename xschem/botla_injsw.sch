v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {botla_injsw: injection switch of the gain test. Reference path: ant -> inp_sw (inn_sw shunted to vss).} 0 -400 0 0 0.3 0.3 {}
T {Inject path: per side C1 from the LNA output into a tap, C2 from the tap to vss, tap -> detector input. Tap total (C2, switches, detector input) = 5 C1.} 0 -360 0 0 0.3 0.3 {}
T {Every switch channel sits at vss DC (full gate drive at 1.08 V); unselected inputs and taps are shunted to vss. MIM bottom plate (MINUS) on the driven side.} 0 -320 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=ant}
C {iopin.sym} -300 40 0 0 {name=p2 lab=outp}
C {iopin.sym} -300 80 0 0 {name=p3 lab=outn}
C {ipin.sym} -300 120 0 0 {name=p4 lab=sel_ref}
C {ipin.sym} -300 160 0 0 {name=p5 lab=sel_inj}
C {iopin.sym} -300 200 0 0 {name=p6 lab=inp_sw}
C {iopin.sym} -300 240 0 0 {name=p7 lab=inn_sw}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=sel_injb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=sel_inj}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {MIB: inverter for the shunt gates; minimum size, drives 2 small gates} 300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MIA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l5 sig_type=std_logic lab=sel_injb}
C {lab_pin.sym} 1380 0 0 0 {name=l6 sig_type=std_logic lab=sel_inj}
C {lab_pin.sym} 1420 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {MIA: inverter pull-down, minimum size} 1700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MNP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l9 sig_type=std_logic lab=nor1}
C {lab_pin.sym} -20 160 0 0 {name=l10 sig_type=std_logic lab=sel_ref}
C {lab_pin.sym} 20 130 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {MNP1: NOR(sel_ref, sel_inj) series pull-up, 2x for the stack} 300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=MNP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 0 {name=l13 sig_type=std_logic lab=shp}
C {lab_pin.sym} 1380 160 0 0 {name=l14 sig_type=std_logic lab=sel_inj}
C {lab_pin.sym} 1420 130 0 0 {name=l15 sig_type=std_logic lab=nor1}
C {lab_pin.sym} 1420 160 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {MNP2: NOR series pull-up} 1700 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l17 sig_type=std_logic lab=shp}
C {lab_pin.sym} -20 320 0 0 {name=l18 sig_type=std_logic lab=sel_ref}
C {lab_pin.sym} 20 350 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l20 sig_type=std_logic lab=vss}
T {MNN1: NOR pull-down, minimum size} 300 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=MNN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l21 sig_type=std_logic lab=shp}
C {lab_pin.sym} 1380 320 0 0 {name=l22 sig_type=std_logic lab=sel_inj}
C {lab_pin.sym} 1420 350 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 320 0 0 {name=l24 sig_type=std_logic lab=vss}
T {MNN2: NOR pull-down, minimum size} 1700 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MREF l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l25 sig_type=std_logic lab=inp_sw}
C {lab_pin.sym} -20 480 0 0 {name=l26 sig_type=std_logic lab=sel_ref}
C {lab_pin.sym} 20 510 0 0 {name=l27 sig_type=std_logic lab=ant}
C {lab_pin.sym} 20 480 0 0 {name=l28 sig_type=std_logic lab=vss}
T {MREF: reference switch, 12 um (about 50 ohm at tt): its loss into the detector's input tracks the inject path's over temperature and supply; wider adds drain capacitance to the inject tap. Drain (the inner diffusion) on inp_sw} 300 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=MSHP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 450 0 0 {name=l29 sig_type=std_logic lab=inp_sw}
C {lab_pin.sym} 1380 480 0 0 {name=l30 sig_type=std_logic lab=shp}
C {lab_pin.sym} 1420 510 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 480 0 0 {name=l32 sig_type=std_logic lab=vss}
T {MSHP: inp_sw shunt, on only in zero and receive modes; minimum, its junction adds to the inject tap} 1700 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MSHN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l33 sig_type=std_logic lab=inn_sw}
C {lab_pin.sym} -20 640 0 0 {name=l34 sig_type=std_logic lab=sel_injb}
C {lab_pin.sym} 20 670 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l36 sig_type=std_logic lab=vss}
T {MSHN: inn_sw shunt: grounds inn_sw in the reference path against the replica-gate coupling; at 2 um the residual moved the ratio 0.2 over temperature} 300 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 640 0 0 {name=C1P model=cap_cmim w=4.92u l=4.92u m=4 spiceprefix=X}
C {lab_pin.sym} 1400 610 0 0 {name=l37 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 1400 670 0 0 {name=l38 sig_type=std_logic lab=outp}
T {C1P: C1 = 4 units of 37.5 fF (150 fF): the capacitance at the tap that does not scale with the MIM moves the ratio between the cap corners, so C1 is kept large against it} 1700 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C2P model=cap_cmim w=4.92u l=4.92u m=12 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l39 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 0 830 0 0 {name=l40 sig_type=std_logic lab=vss}
T {C2P: C2 = 12 units (3 C1): with the detector's input and the tap's fixed capacitance (together about C1) the tap is 5 C1; the unit size centres the ratio between its extremes over the corners and crossings} 300 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MTP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l41 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 1380 800 0 0 {name=l42 sig_type=std_logic lab=sel_injb}
C {lab_pin.sym} 1420 830 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l44 sig_type=std_logic lab=vss}
T {MTP: tap shunt: holds the tap at vss DC in zero, reference and receive modes; minimum, its junction is in the tap, and its few kohm against C2 keep the receive-mode load nearly lossless} 1700 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MIP l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l45 sig_type=std_logic lab=inp_sw}
C {lab_pin.sym} -20 960 0 0 {name=l46 sig_type=std_logic lab=gip}
C {lab_pin.sym} 20 990 0 0 {name=l47 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 20 960 0 0 {name=l48 sig_type=std_logic lab=vss}
T {MIP: inject switch 6 um (about 110 ohm at tt): its loss into the detector's input balances MREF's over temperature and supply; drain (inner diffusion) on inp_sw} 300 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 960 0 0 {name=RGP w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 930 0 0 {name=l49 sig_type=std_logic lab=sel_inj}
C {lab_pin.sym} 1400 990 0 0 {name=l50 sig_type=std_logic lab=gip}
T {RGP: 20 kohm gate feed of MIP, five times its gate reactance at 2.44 GHz: the gate follows the channel, so the channel capacitance no longer loads the tap (the ratio's spread 0.112 -> 0.097); 0.3 ns against the 31 ns select steps} 1700 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1120 0 0 {name=C1N model=cap_cmim w=4.92u l=4.92u m=4 spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=l51 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 0 1150 0 0 {name=l52 sig_type=std_logic lab=outn}
T {C1N: C1, n side, equal to C1P} 300 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1120 0 0 {name=C2N model=cap_cmim w=4.92u l=4.92u m=12 spiceprefix=X}
C {lab_pin.sym} 1400 1090 0 0 {name=l53 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 1400 1150 0 0 {name=l54 sig_type=std_logic lab=vss}
T {C2N: C2, n side, equal to C2P} 1700 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l55 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} -20 1280 0 0 {name=l56 sig_type=std_logic lab=sel_injb}
C {lab_pin.sym} 20 1310 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1280 0 0 {name=l58 sig_type=std_logic lab=vss}
T {MTN: tap shunt, n side} 300 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1280 0 0 {name=MIN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 0 {name=l59 sig_type=std_logic lab=inn_sw}
C {lab_pin.sym} 1380 1280 0 0 {name=l60 sig_type=std_logic lab=gin}
C {lab_pin.sym} 1420 1310 0 0 {name=l61 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 1420 1280 0 0 {name=l62 sig_type=std_logic lab=vss}
T {MIN: inject switch, n side, equal to MIP} 1700 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=RGN w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l63 sig_type=std_logic lab=sel_inj}
C {lab_pin.sym} 0 1470 0 0 {name=l64 sig_type=std_logic lab=gin}
T {RGN: gate feed of MIN, equal to RGP} 300 1420 0 0 0.2 0.2 {}
