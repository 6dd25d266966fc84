v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -270 0 0 {name=p_inn lab=inn}
C {opin.sym} -400 -240 0 0 {name=p_outp lab=outp}
C {opin.sym} -400 -210 0 0 {name=p_outn lab=outn}
C {ipin.sym} -400 -180 0 0 {name=p_vcas lab=vcas}
C {iopin.sym} -400 -150 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p_vss lab=vss}
T {botla_lna: pseudo-differential cascode common-source LNA, 2.4 GHz (IHP SG13G2, sg13_lv)} -400 -420 0 0 0.4 0.4 {}
T {Gate DC comes from the balun centre tap (no gate resistor here); vcas from botla_bias.} -400 -380 0 0 0.3 0.3 {}
T {Per side: M1 (gm) -> M2 (cascode, gate vcas) -> RL (rppd) to vdd; outputs drive the next stage} -400 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 20 -160 0 0 {name=RLa w=8e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -190 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -130 0 0 {name=l2 sig_type=std_logic lab=outp}
T {RLa rppd 8u x 3.4u = 119 ohm: RL*I_D = 0.30 V at ss_hot 1.08 V (budget 0.45 V, DR2,} 80 -200 0 0 0.2 0.2 {}
T {kept low for the 9% sigma of the bias current over mismatch), LNA gain 6.7 dB there} 80 -186 0 0 0.2 0.2 {}
T {(budget 5 dB); 8 um wide keeps it at 0.3 mA/um.} 80 -172 0 0 0.2 0.2 {}
T {Gain ~ gm*RL = 2N*RL/R_B: rppd ratio to the bias R_B, so it tracks over process.} 80 -158 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2a l=0.13u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 0 0 1 {name=l4 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {M2a cascode, 96u/0.13u like M1: same Vgs, so vcas = vdd - 0.08 V gives} 60 -40 0 0 0.2 0.2 {}
T {Vds - Vdsat of 0.12 V (M1) and 0.23 V (M2) at ss_hot; its isolation of} 60 -26 0 0 0.2 0.2 {}
T {the gate from the load keeps mu high (reverse gain), and it halves M1 Miller C.} 60 -12 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M1a l=0.13u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l7 sig_type=std_logic lab=da}
C {lab_pin.sym} -20 120 0 1 {name=l8 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 150 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l10 sig_type=std_logic lab=vss}
T {M1a 96u/0.13u, 24 fingers of 4 um: 2.4 mA at tt, gm 23 mS (gm/Id 9.7);} 60 80 0 0 0.2 0.2 {}
T {gate about 20 - j407 ohm (160 fF) a side, near the 146 fF the balun is fitted to;} 60 94 0 0 0.2 0.2 {}
T {minimum L for fT; 4 um fingers keep the gate resistance a few ohm;} 60 108 0 0 0.2 0.2 {}
T {a separate instance from its partner so mismatch draws apart.} 60 122 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 -160 0 0 {name=RLb w=8e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -190 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -130 0 0 {name=l12 sig_type=std_logic lab=outn}
T {RLb: as RLa, its matched partner (separate instance, own mismatch draw).} 1280 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2b l=0.13u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=db}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {M2b: as M2a, its matched partner (separate instance, own mismatch draw).} 1260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=M1b l=0.13u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=l17 sig_type=std_logic lab=db}
C {lab_pin.sym} 1180 120 0 1 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 150 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 120 0 0 {name=l20 sig_type=std_logic lab=vss}
T {M1b: as M1a, its matched partner (separate instance, own mismatch draw).} 1260 80 0 0 0.2 0.2 {}
T {Wire loads: none drawn here. The layout (layout/botla_lna.tcl) replaces the estimated wire capacitors} 1880 -420 0 0 0.25 0.25 {}
T {that stood here; its extracted capacitance is simulated instead (parasitics "c").} 1880 -390 0 0 0.25 0.25 {}
