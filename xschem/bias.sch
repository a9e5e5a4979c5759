v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: gate lines vbn and vbp from ibias, the vcm replica, power-down} -40 -240 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ibias}
C {iopin.sym} -200 120 0 0 {name=p4 lab=en}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vbp}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vcm}
C {iopin.sym} -200 280 0 0 {name=p8 lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mie l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_Mie_D sig_type=std_logic lab=pd}
C {lab_pin.sym} 180 0 0 1 {name=l_Mie_G sig_type=std_logic lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l_Mie_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l_Mie_B sig_type=std_logic lab=vss}
T {en inverter (long L: little leakage, no speed needed)} 320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=Mie2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l_Mie2_D sig_type=std_logic lab=pd}
C {lab_pin.sym} 1080 0 0 1 {name=l_Mie2_G sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 -30 0 0 {name=l_Mie2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l_Mie2_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Msw l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l_Msw_D sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1980 0 0 1 {name=l_Msw_G sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 30 0 0 {name=l_Msw_S sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 0 0 0 {name=l_Msw_B sig_type=std_logic lab=vss}
T {series switch: ibias reaches the diode only while en is high} 2120 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=Md l=8u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 0 {name=l_Md_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2880 0 0 1 {name=l_Md_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2920 30 0 0 {name=l_Md_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 0 0 0 {name=l_Md_B sig_type=std_logic lab=vss}
T {reference diode: 10 uA in 10 units (L = 8 um: a tail at Vds 0.5 to 1.0 V copies within} 3020 -60 0 0 0.2 0.2 {}
T {+1 to +7%, where L = 2 um in weak inversion was 18% off at 0.8 V)} 3020 -38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=Mcl l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l_Mcl_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 260 0 1 {name=l_Mcl_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 290 0 0 {name=l_Mcl_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 260 0 0 {name=l_Mcl_B sig_type=std_logic lab=vss}
T {power-down clamp: vbn to vss while en is low} 320 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 260 0 0 {name=Mpn l=8u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 0 {name=l_Mpn_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1080 260 0 1 {name=l_Mpn_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1120 290 0 0 {name=l_Mpn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 260 0 0 {name=l_Mpn_B sig_type=std_logic lab=vss}
T {vbp: 10 uA copied from vbn into a PMOS diode of 10 units} 1220 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 260 0 0 {name=Mpd l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l_Mpd_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1980 260 0 1 {name=l_Mpd_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 230 0 0 {name=l_Mpd_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 260 0 0 {name=l_Mpd_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 260 0 0 {name=Mpc l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 290 0 0 {name=l_Mpc_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2880 260 0 1 {name=l_Mpc_G sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 230 0 0 {name=l_Mpc_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 260 0 0 {name=l_Mpc_B sig_type=std_logic lab=vdd}
T {power-down clamp: vbp to vdd while en is low} 3020 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=Mcm l=8u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l_Mcm_D sig_type=std_logic lab=vcm}
C {lab_pin.sym} 180 520 0 1 {name=l_Mcm_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 550 0 0 {name=l_Mcm_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 520 0 0 {name=l_Mcm_B sig_type=std_logic lab=vss}
T {vcm replica: I_T/12 (3 bias units) through 6 x R_L (six of lim_stage's load resistor in} 320 460 0 0 0.2 0.2 {}
T {series) drops I_T*R_L/2, as a stage's output does} 320 482 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 520 0 0 {name=Rcm1 w=1u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 490 0 0 {name=l_Rcm1_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 550 0 0 {name=l_Rcm1_M sig_type=std_logic lab=rc1}
C {sg13g2_pr/rppd.sym} 2000 520 0 0 {name=Rcm2 w=1u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 490 0 0 {name=l_Rcm2_P sig_type=std_logic lab=rc1}
C {lab_pin.sym} 2000 550 0 0 {name=l_Rcm2_M sig_type=std_logic lab=rc2}
C {sg13g2_pr/rppd.sym} 2900 520 0 0 {name=Rcm3 w=1u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 490 0 0 {name=l_Rcm3_P sig_type=std_logic lab=rc2}
C {lab_pin.sym} 2900 550 0 0 {name=l_Rcm3_M sig_type=std_logic lab=rc3}
C {sg13g2_pr/rppd.sym} 200 780 0 0 {name=Rcm4 w=1u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 750 0 0 {name=l_Rcm4_P sig_type=std_logic lab=rc3}
C {lab_pin.sym} 200 810 0 0 {name=l_Rcm4_M sig_type=std_logic lab=rc4}
C {sg13g2_pr/rppd.sym} 1100 780 0 0 {name=Rcm5 w=1u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 750 0 0 {name=l_Rcm5_P sig_type=std_logic lab=rc4}
C {lab_pin.sym} 1100 810 0 0 {name=l_Rcm5_M sig_type=std_logic lab=rc5}
C {sg13g2_pr/rppd.sym} 2000 780 0 0 {name=Rcm6 w=1u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 750 0 0 {name=l_Rcm6_P sig_type=std_logic lab=rc5}
C {lab_pin.sym} 2000 810 0 0 {name=l_Rcm6_M sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=Mib0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l_Mib0_D sig_type=std_logic lab=ibias}
C {lab_pin.sym} 180 2000 0 1 {name=l_Mib0_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 2030 0 0 {name=l_Mib0_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2000 0 0 {name=l_Mib0_B sig_type=std_logic lab=vss}
T {power-down: holds the ibias pin at vss while en is low (the source is then off)} 320 1940 0 0 0.2 0.2 {}

T {every copy is a number of equal unit fingers (NMOS w=1u l=8u, PMOS w=1u l=2u, 1 uA each):} 320 -120 0 0 0.2 0.2 {}
T {the kit's lv MOS gives 23% more current per um at w=18u than at w=5u} 320 -98 0 0 0.2 0.2 {}
