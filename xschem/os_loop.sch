v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {os_loop: the chain's offset-cancellation loop} -40 -240 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=sp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=sn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=dp}
C {iopin.sym} -200 200 0 0 {name=p6 lab=dn}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vbn}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vbp}
C {iopin.sym} -200 320 0 0 {name=p9 lab=os_fast}
C {iopin.sym} -200 360 0 0 {name=p10 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mip l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l_Mip_D sig_type=std_logic lab=osb}
C {lab_pin.sym} 180 0 0 1 {name=l_Mip_G sig_type=std_logic lab=os_fast}
C {lab_pin.sym} 220 -30 0 0 {name=l_Mip_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l_Mip_B sig_type=std_logic lab=vdd}
T {os_fast inverter on vdd: the PMOS switches are on (gate at vss) while os_fast = 1} 320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=Min l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l_Min_D sig_type=std_logic lab=osb}
C {lab_pin.sym} 1080 0 0 1 {name=l_Min_G sig_type=std_logic lab=os_fast}
C {lab_pin.sym} 1120 30 0 0 {name=l_Min_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l_Min_B sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=Rp1 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l_Rp1_P sig_type=std_logic lab=sp}
C {lab_pin.sym} 2000 30 0 0 {name=l_Rp1_M sig_type=std_logic lab=ap1}
T {R = 3.3 MOhm a side in 16 rppd segments of 208 kOhm (800 squares at 0.5 um);} 2120 -60 0 0 0.2 0.2 {}
T {with C = 34 pF floating, 2RC = 227 us, f_hp = A1..4*beta/(2 pi 2RC) ~ 110 kHz (<= 200 kHz cold at 1.32 V)} 2120 -38 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 0 0 0 {name=Rp2 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -30 0 0 {name=l_Rp2_P sig_type=std_logic lab=ap1}
C {lab_pin.sym} 2900 30 0 0 {name=l_Rp2_M sig_type=std_logic lab=ap2}
C {sg13g2_pr/rppd.sym} 200 260 0 0 {name=Rp3 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 230 0 0 {name=l_Rp3_P sig_type=std_logic lab=ap2}
C {lab_pin.sym} 200 290 0 0 {name=l_Rp3_M sig_type=std_logic lab=ap3}
C {sg13g2_pr/rppd.sym} 1100 260 0 0 {name=Rp4 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 230 0 0 {name=l_Rp4_P sig_type=std_logic lab=ap3}
C {lab_pin.sym} 1100 290 0 0 {name=l_Rp4_M sig_type=std_logic lab=ap4}
C {sg13g2_pr/rppd.sym} 2000 260 0 0 {name=Rp5 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 230 0 0 {name=l_Rp5_P sig_type=std_logic lab=ap4}
C {lab_pin.sym} 2000 290 0 0 {name=l_Rp5_M sig_type=std_logic lab=ap5}
C {sg13g2_pr/rppd.sym} 2900 260 0 0 {name=Rp6 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 230 0 0 {name=l_Rp6_P sig_type=std_logic lab=ap5}
C {lab_pin.sym} 2900 290 0 0 {name=l_Rp6_M sig_type=std_logic lab=ap6}
C {sg13g2_pr/rppd.sym} 200 520 0 0 {name=Rp7 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 490 0 0 {name=l_Rp7_P sig_type=std_logic lab=ap6}
C {lab_pin.sym} 200 550 0 0 {name=l_Rp7_M sig_type=std_logic lab=ap7}
C {sg13g2_pr/rppd.sym} 1100 520 0 0 {name=Rp8 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 490 0 0 {name=l_Rp8_P sig_type=std_logic lab=ap7}
C {lab_pin.sym} 1100 550 0 0 {name=l_Rp8_M sig_type=std_logic lab=ap8}
C {sg13g2_pr/rppd.sym} 2000 520 0 0 {name=Rp9 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 490 0 0 {name=l_Rp9_P sig_type=std_logic lab=ap8}
C {lab_pin.sym} 2000 550 0 0 {name=l_Rp9_M sig_type=std_logic lab=ap9}
C {sg13g2_pr/rppd.sym} 2900 520 0 0 {name=Rp10 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 490 0 0 {name=l_Rp10_P sig_type=std_logic lab=ap9}
C {lab_pin.sym} 2900 550 0 0 {name=l_Rp10_M sig_type=std_logic lab=ap10}
C {sg13g2_pr/rppd.sym} 200 780 0 0 {name=Rp11 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 750 0 0 {name=l_Rp11_P sig_type=std_logic lab=ap10}
C {lab_pin.sym} 200 810 0 0 {name=l_Rp11_M sig_type=std_logic lab=ap11}
C {sg13g2_pr/rppd.sym} 1100 780 0 0 {name=Rp12 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 750 0 0 {name=l_Rp12_P sig_type=std_logic lab=ap11}
C {lab_pin.sym} 1100 810 0 0 {name=l_Rp12_M sig_type=std_logic lab=ap12}
C {sg13g2_pr/rppd.sym} 3800 0 0 0 {name=Rp13 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 -30 0 0 {name=l_Rp13_P sig_type=std_logic lab=ap12}
C {lab_pin.sym} 3800 30 0 0 {name=l_Rp13_M sig_type=std_logic lab=ap13}
C {sg13g2_pr/rppd.sym} 3800 260 0 0 {name=Rp14 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 230 0 0 {name=l_Rp14_P sig_type=std_logic lab=ap13}
C {lab_pin.sym} 3800 290 0 0 {name=l_Rp14_M sig_type=std_logic lab=ap14}
C {sg13g2_pr/rppd.sym} 3800 520 0 0 {name=Rp15 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 490 0 0 {name=l_Rp15_P sig_type=std_logic lab=ap14}
C {lab_pin.sym} 3800 550 0 0 {name=l_Rp15_M sig_type=std_logic lab=ap15}
C {sg13g2_pr/rppd.sym} 3800 780 0 0 {name=Rp16 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 750 0 0 {name=l_Rp16_P sig_type=std_logic lab=ap15}
C {lab_pin.sym} 3800 810 0 0 {name=l_Rp16_M sig_type=std_logic lab=fp}
C {sg13g2_pr/rppd.sym} 2000 780 0 0 {name=Rn1 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 750 0 0 {name=l_Rn1_P sig_type=std_logic lab=sn}
C {lab_pin.sym} 2000 810 0 0 {name=l_Rn1_M sig_type=std_logic lab=an1}
C {sg13g2_pr/rppd.sym} 2900 780 0 0 {name=Rn2 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 750 0 0 {name=l_Rn2_P sig_type=std_logic lab=an1}
C {lab_pin.sym} 2900 810 0 0 {name=l_Rn2_M sig_type=std_logic lab=an2}
C {sg13g2_pr/rppd.sym} 200 1040 0 0 {name=Rn3 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1010 0 0 {name=l_Rn3_P sig_type=std_logic lab=an2}
C {lab_pin.sym} 200 1070 0 0 {name=l_Rn3_M sig_type=std_logic lab=an3}
C {sg13g2_pr/rppd.sym} 1100 1040 0 0 {name=Rn4 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1010 0 0 {name=l_Rn4_P sig_type=std_logic lab=an3}
C {lab_pin.sym} 1100 1070 0 0 {name=l_Rn4_M sig_type=std_logic lab=an4}
C {sg13g2_pr/rppd.sym} 2000 1040 0 0 {name=Rn5 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1010 0 0 {name=l_Rn5_P sig_type=std_logic lab=an4}
C {lab_pin.sym} 2000 1070 0 0 {name=l_Rn5_M sig_type=std_logic lab=an5}
C {sg13g2_pr/rppd.sym} 2900 1040 0 0 {name=Rn6 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 1010 0 0 {name=l_Rn6_P sig_type=std_logic lab=an5}
C {lab_pin.sym} 2900 1070 0 0 {name=l_Rn6_M sig_type=std_logic lab=an6}
C {sg13g2_pr/rppd.sym} 200 1300 0 0 {name=Rn7 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1270 0 0 {name=l_Rn7_P sig_type=std_logic lab=an6}
C {lab_pin.sym} 200 1330 0 0 {name=l_Rn7_M sig_type=std_logic lab=an7}
C {sg13g2_pr/rppd.sym} 1100 1300 0 0 {name=Rn8 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1270 0 0 {name=l_Rn8_P sig_type=std_logic lab=an7}
C {lab_pin.sym} 1100 1330 0 0 {name=l_Rn8_M sig_type=std_logic lab=an8}
C {sg13g2_pr/rppd.sym} 2000 1300 0 0 {name=Rn9 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1270 0 0 {name=l_Rn9_P sig_type=std_logic lab=an8}
C {lab_pin.sym} 2000 1330 0 0 {name=l_Rn9_M sig_type=std_logic lab=an9}
C {sg13g2_pr/rppd.sym} 2900 1300 0 0 {name=Rn10 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 1270 0 0 {name=l_Rn10_P sig_type=std_logic lab=an9}
C {lab_pin.sym} 2900 1330 0 0 {name=l_Rn10_M sig_type=std_logic lab=an10}
C {sg13g2_pr/rppd.sym} 200 1560 0 0 {name=Rn11 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1530 0 0 {name=l_Rn11_P sig_type=std_logic lab=an10}
C {lab_pin.sym} 200 1590 0 0 {name=l_Rn11_M sig_type=std_logic lab=an11}
C {sg13g2_pr/rppd.sym} 1100 1560 0 0 {name=Rn12 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1530 0 0 {name=l_Rn12_P sig_type=std_logic lab=an11}
C {lab_pin.sym} 1100 1590 0 0 {name=l_Rn12_M sig_type=std_logic lab=an12}
C {sg13g2_pr/rppd.sym} 3800 1040 0 0 {name=Rn13 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 1010 0 0 {name=l_Rn13_P sig_type=std_logic lab=an12}
C {lab_pin.sym} 3800 1070 0 0 {name=l_Rn13_M sig_type=std_logic lab=an13}
C {sg13g2_pr/rppd.sym} 3800 1300 0 0 {name=Rn14 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 1270 0 0 {name=l_Rn14_P sig_type=std_logic lab=an13}
C {lab_pin.sym} 3800 1330 0 0 {name=l_Rn14_M sig_type=std_logic lab=an14}
C {sg13g2_pr/rppd.sym} 3800 1560 0 0 {name=Rn15 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 1530 0 0 {name=l_Rn15_P sig_type=std_logic lab=an14}
C {lab_pin.sym} 3800 1590 0 0 {name=l_Rn15_M sig_type=std_logic lab=an15}
C {sg13g2_pr/rppd.sym} 3800 1820 0 0 {name=Rn16 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 1790 0 0 {name=l_Rn16_P sig_type=std_logic lab=an15}
C {lab_pin.sym} 3800 1850 0 0 {name=l_Rn16_M sig_type=std_logic lab=fn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1560 0 0 {name=Msp l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1590 0 0 {name=l_Msp_D sig_type=std_logic lab=ap1}
C {lab_pin.sym} 1980 1560 0 1 {name=l_Msp_G sig_type=std_logic lab=osb}
C {lab_pin.sym} 2020 1530 0 0 {name=l_Msp_S sig_type=std_logic lab=fp}
C {lab_pin.sym} 2020 1560 0 0 {name=l_Msp_B sig_type=std_logic lab=vdd}
T {speed-up switches across 15 of the 16 segments: a few kOhm on, against 208 kOhm left (x16)} 2120 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1560 0 0 {name=Msn l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1590 0 0 {name=l_Msn_D sig_type=std_logic lab=an1}
C {lab_pin.sym} 2880 1560 0 1 {name=l_Msn_G sig_type=std_logic lab=osb}
C {lab_pin.sym} 2920 1530 0 0 {name=l_Msn_S sig_type=std_logic lab=fn}
C {lab_pin.sym} 2920 1560 0 0 {name=l_Msn_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 200 1820 0 0 {name=Cf1 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1790 0 0 {name=l_Cf1_c0 sig_type=std_logic lab=fp}
C {lab_pin.sym} 200 1850 0 0 {name=l_Cf1_c1 sig_type=std_logic lab=fn}
T {C = 34 pF floating (4 x 75 um x 75 um cap_cmim at 1.5 fF/um2)} 320 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1820 0 0 {name=Cf2 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1790 0 0 {name=l_Cf2_c0 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1100 1850 0 0 {name=l_Cf2_c1 sig_type=std_logic lab=fn}
C {sg13g2_pr/cap_cmim.sym} 2000 1820 0 0 {name=Cf3 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1790 0 0 {name=l_Cf3_c0 sig_type=std_logic lab=fp}
C {lab_pin.sym} 2000 1850 0 0 {name=l_Cf3_c1 sig_type=std_logic lab=fn}
C {sg13g2_pr/cap_cmim.sym} 2900 1820 0 0 {name=Cf4 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 2900 1790 0 0 {name=l_Cf4_c0 sig_type=std_logic lab=fp}
C {lab_pin.sym} 2900 1850 0 0 {name=l_Cf4_c1 sig_type=std_logic lab=fn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2080 0 0 {name=Ma1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2050 0 0 {name=l_Ma1_D sig_type=std_logic lab=dp}
C {lab_pin.sym} 180 2080 0 1 {name=l_Ma1_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 220 2110 0 0 {name=l_Ma1_S sig_type=std_logic lab=sa1}
C {lab_pin.sym} 220 2080 0 0 {name=l_Ma1_B sig_type=std_logic lab=vss}
T {aux pair: 3 uA a side, weak inversion (gm ~ 85 uS); 16 kOhm between the sources} 320 2020 0 0 0.2 0.2 {}
T {sets gm_eff = 1/(1/gm + Rd/2) = beta x gm_st1, beta ~ 0.12: the loop spans st1..st4 (~63 dB),} 320 2042 0 0 0.2 0.2 {}
T {so f_hp ~ 150 kHz at tt needs this beta, and Vos/beta is small: 7.4 mV needs ~60 mV on C,} 320 2064 0 0 0.2 0.2 {}
T {which the sped-up loop (208 kOhm a side, as before) slews in a few us (around st5 too, beta 0.019 needed 390 mV: 20 us)} 320 2086 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2080 0 0 {name=Ma2 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2050 0 0 {name=l_Ma2_D sig_type=std_logic lab=dn}
C {lab_pin.sym} 1080 2080 0 1 {name=l_Ma2_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 1120 2110 0 0 {name=l_Ma2_S sig_type=std_logic lab=sa2}
C {lab_pin.sym} 1120 2080 0 0 {name=l_Ma2_B sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2000 2080 0 0 {name=Rd w=0.5u l=30.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2050 0 0 {name=l_Rd_P sig_type=std_logic lab=sa1}
C {lab_pin.sym} 2000 2110 0 0 {name=l_Rd_M sig_type=std_logic lab=sa2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 2080 0 0 {name=Mt1 l=8u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 2050 0 0 {name=l_Mt1_D sig_type=std_logic lab=sa1}
C {lab_pin.sym} 2880 2080 0 1 {name=l_Mt1_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2920 2110 0 0 {name=l_Mt1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 2080 0 0 {name=l_Mt1_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2340 0 0 {name=Mt2 l=8u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2310 0 0 {name=l_Mt2_D sig_type=std_logic lab=sa2}
C {lab_pin.sym} 180 2340 0 1 {name=l_Mt2_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 2370 0 0 {name=l_Mt2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2340 0 0 {name=l_Mt2_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2340 0 0 {name=Mr1 l=2u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2370 0 0 {name=l_Mr1_D sig_type=std_logic lab=dp}
C {lab_pin.sym} 1080 2340 0 1 {name=l_Mr1_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1120 2310 0 0 {name=l_Mr1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 2340 0 0 {name=l_Mr1_B sig_type=std_logic lab=vdd}
T {DC return: 3 uA into each of st1's loads, matched to the aux tails} 1220 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2340 0 0 {name=Mr2 l=2u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l_Mr2_D sig_type=std_logic lab=dn}
C {lab_pin.sym} 1980 2340 0 1 {name=l_Mr2_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 2310 0 0 {name=l_Mr2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 2340 0 0 {name=l_Mr2_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2600 0 0 {name=MPD1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2630 0 0 {name=l_MPD1_D sig_type=std_logic lab=sa1}
C {lab_pin.sym} 180 2600 0 1 {name=l_MPD1_G sig_type=std_logic lab=en}
C {lab_pin.sym} 220 2570 0 0 {name=l_MPD1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2600 0 0 {name=l_MPD1_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2600 0 0 {name=MPD2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2630 0 0 {name=l_MPD2_D sig_type=std_logic lab=sa2}
C {lab_pin.sym} 1080 2600 0 1 {name=l_MPD2_G sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 2570 0 0 {name=l_MPD2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 2600 0 0 {name=l_MPD2_B sig_type=std_logic lab=vdd}
T {power-down: the aux pair's sources held at vdd while en is low (its gates sit at vdd} 320 2540 0 0 0.2 0.2 {}
T {through the R strings, so the pair is off at V_GS = 0, not on leakage); off while enabled} 320 2562 0 0 0.2 0.2 {}

T {sign: sp > sn gives fp > fn, so Ma1 pulls dp down and st1's (dp - dn) falls: negative feedback} 320 1960 0 0 0.2 0.2 {}
