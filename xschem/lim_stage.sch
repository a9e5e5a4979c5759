v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lim_stage: one gain stage of the limiting chain} -40 -240 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=outp}
C {iopin.sym} -200 200 0 0 {name=p6 lab=outn}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vbn}
C {iopin.sym} -200 280 0 0 {name=p8 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.8u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_M1_D sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 0 0 1 {name=l_M1_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 30 0 0 {name=l_M1_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l_M1_B sig_type=std_logic lab=vss}
T {input pair: W*L = 25.6 um2 (>= 20 for sigma(Vos) <= 0.8 mV); W/L = 40 puts 18 uA near} 320 -60 0 0 0.2 0.2 {}
T {weak inversion; 4 fingers of 8 um for a common-centroid row. L = 0.8 um, not 1: the gates load the} 320 -38 0 0 0.2 0.2 {}
T {previous stage's node a third less (the extracted chain's -3 dB edge at ss_cold 4.9 -> 5.7 MHz, 1 dB less gain)} 320 -16 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M2 l=0.8u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l_M2_D sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 0 0 1 {name=l_M2_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 1120 30 0 0 {name=l_M2_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 1120 0 0 0 {name=l_M2_B sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RL1 w=1u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l_RL1_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 30 0 0 {name=l_RL1_M sig_type=std_logic lab=outn}
T {loads: rppd 20.6 kOhm (1 um wide, 80 um long): 18 uA drops 0.37 V at tt, so} 2120 -60 0 0 0.2 0.2 {}
T {(R_L || r_o) = 14.8 kOhm gives 15.5 dB; the tail keeps >= 0.19 V over Vdsat at ss_hot} 2120 -38 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 0 0 0 {name=RL2 w=1u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -30 0 0 {name=l_RL2_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 30 0 0 {name=l_RL2_M sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MT l=8u w=36u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l_MT_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 260 0 1 {name=l_MT_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 290 0 0 {name=l_MT_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 260 0 0 {name=l_MT_B sig_type=std_logic lab=vss}
T {tail: 36 uA from vbn as 36 bias units (w=1u l=8u fingers, the bias diode's own finger:} 320 200 0 0 0.2 0.2 {}
T {the kit's lv MOS current per um depends on finger width); L = 8 um keeps the copy within} 320 222 0 0 0.2 0.2 {}
T {a few % from its ~0.5 V drain to the diode's ~0.42 V, and gives CM rejection} 320 244 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 260 0 0 {name=MPD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 290 0 0 {name=l_MPD_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 1080 260 0 1 {name=l_MPD_G sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 230 0 0 {name=l_MPD_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 260 0 0 {name=l_MPD_B sig_type=std_logic lab=vdd}
T {power-down: holds the tail at vdd while en is low, so the pair (gates near vdd) is off with} 1220 200 0 0 0.2 0.2 {}
T {V_GS = 0 and the node does not sit on leakage; short and narrow (w=0.5u l=0.5u: little leakage), off while enabled} 1220 222 0 0 0.2 0.2 {}

T {R_L 20.6 kOhm, not 12.5: the pair's own r_o (DIBL, ~50 kOhm at 18 uA, L = 1 um) took ~2 dB off gm*R_L} 2120 -120 0 0 0.2 0.2 {}
