v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lim_rect: full-wave rectifier of one tap, two unbalanced pairs of ratio K = 4} -40 -240 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=iout}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vbr}
C {iopin.sym} -200 240 0 0 {name=p7 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MAS l=2u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_MAS_D sig_type=std_logic lab=iout}
C {lab_pin.sym} 180 0 0 1 {name=l_MAS_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 30 0 0 {name=l_MAS_S sig_type=std_logic lab=sa}
C {lab_pin.sym} 220 0 0 0 {name=l_MAS_B sig_type=std_logic lab=vss}
T {unit device w=0.9u l=2u (W/L 0.45): moderate-to-strong inversion. Its Vov sets where the} 320 -60 0 0 0.2 0.2 {}
T {rectifier saturates; at 105 C Vov grows (mobility) while the chain's gain falls, so narrower} 320 -38 0 0 0.2 0.2 {}
T {units (w=0.3u l=4u) left the last tap in its square law at 100 uV and the bottom of the range} 320 -16 0 0 0.2 0.2 {}
T {1.2 dB compressed at ss_hot and ff_hot (design review R15). W/L x6 moves every tap ~5 dB down;} 320 6 0 0 0.2 0.2 {}
T {the top keeps r0/r1 in their transition at 32 mV. 1.8 um2 a unit for matching.} 320 28 0 0 0.2 0.2 {}
T {Each device is its own instance (own mismatch draw); large = 4 unit instances.} 320 50 0 0 0.2 0.2 {}
T {pair A} 320 72 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MAL1 l=2u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l_MAL1_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 0 0 1 {name=l_MAL1_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 1120 30 0 0 {name=l_MAL1_S sig_type=std_logic lab=sa}
C {lab_pin.sym} 1120 0 0 0 {name=l_MAL1_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MAL2 l=2u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l_MAL2_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 0 0 1 {name=l_MAL2_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 2020 30 0 0 {name=l_MAL2_S sig_type=std_logic lab=sa}
C {lab_pin.sym} 2020 0 0 0 {name=l_MAL2_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=MAL3 l=2u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 0 {name=l_MAL3_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 0 0 1 {name=l_MAL3_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 2920 30 0 0 {name=l_MAL3_S sig_type=std_logic lab=sa}
C {lab_pin.sym} 2920 0 0 0 {name=l_MAL3_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MAL4 l=2u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l_MAL4_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 260 0 1 {name=l_MAL4_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 290 0 0 {name=l_MAL4_S sig_type=std_logic lab=sa}
C {lab_pin.sym} 220 260 0 0 {name=l_MAL4_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 260 0 0 {name=MBS l=2u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 0 {name=l_MBS_D sig_type=std_logic lab=iout}
C {lab_pin.sym} 1080 260 0 1 {name=l_MBS_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 1120 290 0 0 {name=l_MBS_S sig_type=std_logic lab=sb}
C {lab_pin.sym} 1120 260 0 0 {name=l_MBS_B sig_type=std_logic lab=vss}
T {pair B} 1220 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=MBL1 l=2u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l_MBL1_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 260 0 1 {name=l_MBL1_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 2020 290 0 0 {name=l_MBL1_S sig_type=std_logic lab=sb}
C {lab_pin.sym} 2020 260 0 0 {name=l_MBL1_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 260 0 0 {name=MBL2 l=2u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 230 0 0 {name=l_MBL2_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 260 0 1 {name=l_MBL2_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 2920 290 0 0 {name=l_MBL2_S sig_type=std_logic lab=sb}
C {lab_pin.sym} 2920 260 0 0 {name=l_MBL2_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MBL3 l=2u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l_MBL3_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 520 0 1 {name=l_MBL3_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 550 0 0 {name=l_MBL3_S sig_type=std_logic lab=sb}
C {lab_pin.sym} 220 520 0 0 {name=l_MBL3_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=MBL4 l=2u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 490 0 0 {name=l_MBL4_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 520 0 1 {name=l_MBL4_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 1120 550 0 0 {name=l_MBL4_S sig_type=std_logic lab=sb}
C {lab_pin.sym} 1120 520 0 0 {name=l_MBL4_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=MTA l=8u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l_MTA_D sig_type=std_logic lab=sa}
C {lab_pin.sym} 1980 520 0 1 {name=l_MTA_G sig_type=std_logic lab=vbr}
C {lab_pin.sym} 2020 550 0 0 {name=l_MTA_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 520 0 0 {name=l_MTA_B sig_type=std_logic lab=vss}
T {tails: I0 = 2 uA each from vbr (the rectifiers' own line), two bias units (w=1u l=8u fingers, the bias diode's own} 2120 460 0 0 0.2 0.2 {}
T {finger: a narrow single device misses its share by -35% to +24% over the corners)} 2120 482 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 520 0 0 {name=MTB l=8u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 490 0 0 {name=l_MTB_D sig_type=std_logic lab=sb}
C {lab_pin.sym} 2880 520 0 1 {name=l_MTB_G sig_type=std_logic lab=vbr}
C {lab_pin.sym} 2920 550 0 0 {name=l_MTB_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 520 0 0 {name=l_MTB_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=MPA l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 810 0 0 {name=l_MPA_D sig_type=std_logic lab=sa}
C {lab_pin.sym} 1980 780 0 1 {name=l_MPA_G sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 750 0 0 {name=l_MPA_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 780 0 0 {name=l_MPA_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 780 0 0 {name=MPB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 810 0 0 {name=l_MPB_D sig_type=std_logic lab=sb}
C {lab_pin.sym} 2880 780 0 1 {name=l_MPB_G sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 750 0 0 {name=l_MPB_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 780 0 0 {name=l_MPB_B sig_type=std_logic lab=vdd}
T {power-down: both tails held at vdd while en is low (the pairs' gates sit near vdd, so} 2120 720 0 0 0.2 0.2 {}
T {they are off at V_GS = 0 and no node sits on leakage); short and narrow (w=0.5u l=0.5u: little leakage), off while enabled} 2120 742 0 0 0.2 0.2 {}

T {pair A: small on inp, large on inn; pair B: small on inn, large on inp; the small drains join at iout:} 320 -142 0 0 0.2 0.2 {}
T {2*I0/(K+1) with no input, I0 at full drive; the large drains go to vdd} 320 -120 0 0 0.2 0.2 {}
