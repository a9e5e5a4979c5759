v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lim_det: st4's polarity (lim) and window (far) for the sequencer's stuck-chain check} -40 -240 0 0 0.3 0.3 {}
T {far = 1 while sp - sn is beyond about +-0.3 V, a third to a half of a saturated stage's swing at every corner} -40 -200 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=sp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=sn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=lim}
C {iopin.sym} -200 200 0 0 {name=p6 lab=far}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vbn}
C {iopin.sym} -200 280 0 0 {name=p8 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Ma l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_Ma_D sig_type=std_logic lab=da}
C {lab_pin.sym} 180 0 0 1 {name=l_Ma_G sig_type=std_logic lab=sp}
C {lab_pin.sym} 220 30 0 0 {name=l_Ma_S sig_type=std_logic lab=sa}
C {lab_pin.sym} 220 0 0 0 {name=l_Ma_B sig_type=std_logic lab=vss}
T {pair on st4's outputs, a few fF on st4; narrow and short for a high V_GS, which keeps} 320 -60 0 0 0.2 0.2 {}
T {the high side out of triode under its diode at ss_hot} 320 -38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=Mb l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l_Mb_D sig_type=std_logic lab=db}
C {lab_pin.sym} 1080 0 0 1 {name=l_Mb_G sig_type=std_logic lab=sn}
C {lab_pin.sym} 1120 30 0 0 {name=l_Mb_S sig_type=std_logic lab=sb}
C {lab_pin.sym} 1120 0 0 0 {name=l_Mb_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MTa l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l_MTa_D sig_type=std_logic lab=sa}
C {lab_pin.sym} 1980 0 0 1 {name=l_MTa_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 30 0 0 {name=l_MTa_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l_MTa_B sig_type=std_logic lab=vss}
T {tails: one bias unit each (w=1u l=8u, 1 uA at tt)} 2120 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=MTb l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 0 {name=l_MTb_D sig_type=std_logic lab=sb}
C {lab_pin.sym} 2880 0 0 1 {name=l_MTb_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2920 30 0 0 {name=l_MTb_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 0 0 0 {name=l_MTb_B sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 200 260 0 0 {name=Rs1 w=0.5u l=365u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 230 0 0 {name=l_Rs1_P sig_type=std_logic lab=sa}
C {lab_pin.sym} 200 290 0 0 {name=l_Rs1_M sig_type=std_logic lab=sm}
T {Rs = 2 x 190 kOhm (730 squares each): sp - sn steers up to a tail's current through Rs,} 320 200 0 0 0.2 0.2 {}
T {so the window goes as I*Rs, PTAT/R x R like a stage's swing I_T*R_L} 320 222 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 260 0 0 {name=Rs2 w=0.5u l=365u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 230 0 0 {name=l_Rs2_P sig_type=std_logic lab=sm}
C {lab_pin.sym} 1100 290 0 0 {name=l_Rs2_M sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 260 0 0 {name=MPa l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l_MPa_D sig_type=std_logic lab=da}
C {lab_pin.sym} 1980 260 0 1 {name=l_MPa_G sig_type=std_logic lab=da}
C {lab_pin.sym} 2020 230 0 0 {name=l_MPa_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 260 0 0 {name=l_MPa_B sig_type=std_logic lab=vdd}
T {PMOS diodes: wide and short for a low V_SG (the pair's headroom)} 2120 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 260 0 0 {name=MPb l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 290 0 0 {name=l_MPb_D sig_type=std_logic lab=db}
C {lab_pin.sym} 2880 260 0 1 {name=l_MPb_G sig_type=std_logic lab=db}
C {lab_pin.sym} 2920 230 0 0 {name=l_MPb_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 260 0 0 {name=l_MPb_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=MPw1 l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l_MPw1_D sig_type=std_logic lab=wm}
C {lab_pin.sym} 180 520 0 1 {name=l_MPw1_G sig_type=std_logic lab=da}
C {lab_pin.sym} 220 490 0 0 {name=l_MPw1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 520 0 0 {name=l_MPw1_B sig_type=std_logic lab=vdd}
T {window: 3x mirrors of Ia and Ib in series pass about 3x the smaller; against one unit,} 320 460 0 0 0.2 0.2 {}
T {fw falls once the starved side is under I/3: +0.28/-0.33 V at tt, +0.20/-0.24 ss_cold,} 320 482 0 0 0.2 0.2 {}
T {+0.27/-0.32 ss_hot, +0.38/-0.44 ff_hot} 320 504 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 520 0 0 {name=MPw2 l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 550 0 0 {name=l_MPw2_D sig_type=std_logic lab=fw}
C {lab_pin.sym} 1080 520 0 1 {name=l_MPw2_G sig_type=std_logic lab=db}
C {lab_pin.sym} 1120 490 0 0 {name=l_MPw2_S sig_type=std_logic lab=wm}
C {lab_pin.sym} 1120 520 0 0 {name=l_MPw2_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=MNw l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l_MNw_D sig_type=std_logic lab=fw}
C {lab_pin.sym} 1980 520 0 1 {name=l_MNw_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 550 0 0 {name=l_MNw_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 520 0 0 {name=l_MNw_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 520 0 0 {name=MPm l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 550 0 0 {name=l_MPm_D sig_type=std_logic lab=lm}
C {lab_pin.sym} 2880 520 0 1 {name=l_MPm_G sig_type=std_logic lab=db}
C {lab_pin.sym} 2920 490 0 0 {name=l_MPm_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 520 0 0 {name=l_MPm_B sig_type=std_logic lab=vdd}
T {polarity: Ib against one unit, lm high while sn > sp} 3020 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=MNm l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l_MNm_D sig_type=std_logic lab=lm}
C {lab_pin.sym} 180 780 0 1 {name=l_MNm_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 810 0 0 {name=l_MNm_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 780 0 0 {name=l_MNm_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 780 0 0 {name=Mxs l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 810 0 0 {name=l_Mxs_D sig_type=std_logic lab=sm}
C {lab_pin.sym} 1080 780 0 1 {name=l_Mxs_G sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 750 0 0 {name=l_Mxs_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 780 0 0 {name=l_Mxs_B sig_type=std_logic lab=vdd}
T {power-down: the sources (through Rs), the diodes, fw and lm to vdd; the pair sits at} 1220 720 0 0 0.2 0.2 {}
T {V_GS = 0 and the inverters' outputs at vss, so only off PMOS and the unit NMOS leak} 1220 742 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=Mxa l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 810 0 0 {name=l_Mxa_D sig_type=std_logic lab=da}
C {lab_pin.sym} 1980 780 0 1 {name=l_Mxa_G sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 750 0 0 {name=l_Mxa_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 780 0 0 {name=l_Mxa_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 780 0 0 {name=Mxb l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 810 0 0 {name=l_Mxb_D sig_type=std_logic lab=db}
C {lab_pin.sym} 2880 780 0 1 {name=l_Mxb_G sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 750 0 0 {name=l_Mxb_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 780 0 0 {name=l_Mxb_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1040 0 0 {name=Mxw l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l_Mxw_D sig_type=std_logic lab=fw}
C {lab_pin.sym} 180 1040 0 1 {name=l_Mxw_G sig_type=std_logic lab=en}
C {lab_pin.sym} 220 1010 0 0 {name=l_Mxw_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1040 0 0 {name=l_Mxw_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1040 0 0 {name=Mxm l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 0 {name=l_Mxm_D sig_type=std_logic lab=lm}
C {lab_pin.sym} 1080 1040 0 1 {name=l_Mxm_G sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 1010 0 0 {name=l_Mxm_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1040 0 0 {name=l_Mxm_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1040 0 0 {name=MIfn l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 0 {name=l_MIfn_D sig_type=std_logic lab=far}
C {lab_pin.sym} 1980 1040 0 1 {name=l_MIfn_G sig_type=std_logic lab=fw}
C {lab_pin.sym} 2020 1070 0 0 {name=l_MIfn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1040 0 0 {name=l_MIfn_B sig_type=std_logic lab=vss}
T {inverters: far = !fw, lim = !lm} 2120 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1040 0 0 {name=MIfp l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1070 0 0 {name=l_MIfp_D sig_type=std_logic lab=far}
C {lab_pin.sym} 2880 1040 0 1 {name=l_MIfp_G sig_type=std_logic lab=fw}
C {lab_pin.sym} 2920 1010 0 0 {name=l_MIfp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 1040 0 0 {name=l_MIfp_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MImn l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l_MImn_D sig_type=std_logic lab=lim}
C {lab_pin.sym} 180 1300 0 1 {name=l_MImn_G sig_type=std_logic lab=lm}
C {lab_pin.sym} 220 1330 0 0 {name=l_MImn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1300 0 0 {name=l_MImn_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1300 0 0 {name=MImp l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1330 0 0 {name=l_MImp_D sig_type=std_logic lab=lim}
C {lab_pin.sym} 1080 1300 0 1 {name=l_MImp_G sig_type=std_logic lab=lm}
C {lab_pin.sym} 1120 1270 0 0 {name=l_MImp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1300 0 0 {name=l_MImp_B sig_type=std_logic lab=vdd}
