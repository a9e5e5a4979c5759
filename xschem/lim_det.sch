v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lim_det: the limiter's polarity as a logic level for the sequencer (lim = 1 while} -40 -440 0 0 0.3 0.3 {}
T {outp > outn). A small NMOS-pair comparator with a PMOS mirror load, a PMOS gain stage and} -40 -400 0 0 0.3 0.3 {}
T {an inverter on vdd. It lets the sequencer see a chain held on one side by offset (a case} -40 -360 0 0 0.3 0.3 {}
T {of the plan's second review). en low: tails off, x pulled to vdd and y to vss, so no} -40 -320 0 0 0.3 0.3 {}
T {node floats and no inverter draws current in power-down.} -40 -280 0 0 0.3 0.3 {}
T {Ports: vdd vss inp inn lim vbn en} -40 -240 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=lim}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vbn}
C {iopin.sym} -200 240 0 0 {name=p7 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Men l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_Men_D sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 0 0 1 {name=l_Men_G sig_type=std_logic lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l_Men_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l_Men_B sig_type=std_logic lab=vss}
T {en inverter (long L: leakage, no speed needed)} 320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=Mep l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l_Mep_D sig_type=std_logic lab=enb}
C {lab_pin.sym} 1080 0 0 1 {name=l_Mep_G sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 -30 0 0 {name=l_Mep_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l_Mep_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l_M1_D sig_type=std_logic lab=xa}
C {lab_pin.sym} 1980 0 0 1 {name=l_M1_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 2020 30 0 0 {name=l_M1_S sig_type=std_logic lab=cs}
C {lab_pin.sym} 2020 0 0 0 {name=l_M1_B sig_type=std_logic lab=vss}
T {input pair on st5's outputs: small (about 10 fF a gate against st5's 0.2 pF load);} 2120 -60 0 0 0.2 0.2 {}
T {1 uA a side puts it near weak inversion, gain enough for st5's +-0.37 V swing} 2120 -38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 0 {name=l_M2_D sig_type=std_logic lab=x}
C {lab_pin.sym} 2880 0 0 1 {name=l_M2_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 2920 30 0 0 {name=l_M2_S sig_type=std_logic lab=cs}
C {lab_pin.sym} 2920 0 0 0 {name=l_M2_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=Mt l=8u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l_Mt_D sig_type=std_logic lab=cs}
C {lab_pin.sym} 180 260 0 1 {name=l_Mt_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 290 0 0 {name=l_Mt_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 260 0 0 {name=l_Mt_B sig_type=std_logic lab=vss}
T {tail: 2 uA, two bias units (w=1u l=8u fingers, the bias cell's unit)} 320 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 260 0 0 {name=M3 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 290 0 0 {name=l_M3_D sig_type=std_logic lab=xa}
C {lab_pin.sym} 1080 260 0 1 {name=l_M3_G sig_type=std_logic lab=xa}
C {lab_pin.sym} 1120 230 0 0 {name=l_M3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 260 0 0 {name=l_M3_B sig_type=std_logic lab=vdd}
T {PMOS mirror load: x falls while inp > inn} 1220 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 260 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l_M4_D sig_type=std_logic lab=x}
C {lab_pin.sym} 1980 260 0 1 {name=l_M4_G sig_type=std_logic lab=xa}
C {lab_pin.sym} 2020 230 0 0 {name=l_M4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 260 0 0 {name=l_M4_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 260 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 290 0 0 {name=l_M6_D sig_type=std_logic lab=y}
C {lab_pin.sym} 2880 260 0 1 {name=l_M6_G sig_type=std_logic lab=x}
C {lab_pin.sym} 2920 230 0 0 {name=l_M6_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 260 0 0 {name=l_M6_B sig_type=std_logic lab=vdd}
T {gain stage: y rises while x falls (inp > inn); 1 uA sink, one bias unit} 3020 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=M7 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l_M7_D sig_type=std_logic lab=y}
C {lab_pin.sym} 180 520 0 1 {name=l_M7_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 550 0 0 {name=l_M7_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 520 0 0 {name=l_M7_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 520 0 0 {name=Mpu l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 550 0 0 {name=l_Mpu_D sig_type=std_logic lab=x}
C {lab_pin.sym} 1080 520 0 1 {name=l_Mpu_G sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 490 0 0 {name=l_Mpu_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 520 0 0 {name=l_Mpu_B sig_type=std_logic lab=vdd}
T {power-down: x to vdd (M6 off), y to vss} 1220 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=Mpd l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l_Mpd_D sig_type=std_logic lab=y}
C {lab_pin.sym} 1980 520 0 1 {name=l_Mpd_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 550 0 0 {name=l_Mpd_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 520 0 0 {name=l_Mpd_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 520 0 0 {name=Mi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 490 0 0 {name=l_Mi1n_D sig_type=std_logic lab=yb}
C {lab_pin.sym} 2880 520 0 1 {name=l_Mi1n_G sig_type=std_logic lab=y}
C {lab_pin.sym} 2920 550 0 0 {name=l_Mi1n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 520 0 0 {name=l_Mi1n_B sig_type=std_logic lab=vss}
T {two inverters on vdd: lim = y at the rails} 3020 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=Mi1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l_Mi1p_D sig_type=std_logic lab=yb}
C {lab_pin.sym} 180 780 0 1 {name=l_Mi1p_G sig_type=std_logic lab=y}
C {lab_pin.sym} 220 750 0 0 {name=l_Mi1p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 780 0 0 {name=l_Mi1p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 780 0 0 {name=Mi2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 750 0 0 {name=l_Mi2n_D sig_type=std_logic lab=lim}
C {lab_pin.sym} 1080 780 0 1 {name=l_Mi2n_G sig_type=std_logic lab=yb}
C {lab_pin.sym} 1120 810 0 0 {name=l_Mi2n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 780 0 0 {name=l_Mi2n_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=Mi2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 810 0 0 {name=l_Mi2p_D sig_type=std_logic lab=lim}
C {lab_pin.sym} 1980 780 0 1 {name=l_Mi2p_G sig_type=std_logic lab=yb}
C {lab_pin.sym} 2020 750 0 0 {name=l_Mi2p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 780 0 0 {name=l_Mi2p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPc l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l_MPc_D sig_type=std_logic lab=cs}
C {lab_pin.sym} 1980 600 0 1 {name=l_MPc_G sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 570 0 0 {name=l_MPc_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 600 0 0 {name=l_MPc_B sig_type=std_logic lab=vdd}
T {power-down: the pair's tail held at vdd while en is low; off while enabled} 2120 540 0 0 0.2 0.2 {}
