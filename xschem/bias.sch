v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: gate lines vbn and vbp from ibias, the rectifiers' line vbr, the vcm replica, power-down} -40 -240 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ibias}
C {iopin.sym} -200 120 0 0 {name=p4 lab=en}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vbp}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vbr}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vcm}
C {iopin.sym} -200 320 0 0 {name=p9 lab=pd}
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
T {--- vbr, the rectifiers' and the replica's tail line (the held reading: design review R22, R25).} -40 2160 0 0 0.2 0.2 {}
T {The RSSI slope is the detector's current step times R_iv over the stage gain in dB: with PTAT/R} -40 2182 0 0 0.2 0.2 {}
T {tails it rose with T (2.9 to 5.0 mV/dB over the corners). vbr carries V_BE/R (the kit's pnp over} -40 2204 0 0 0.2 0.2 {}
T {rppd: about +-1% with process, R25) plus a PTAT/R unit, mixed about 57:43 at 27 C, so that the} -40 2226 0 0 0.2 0.2 {}
T {slope holds over temperature. The V_BE node takes an NMOS-input OTA (its inputs at V_BE, 0.5 to} -40 2248 0 0 0.2 0.2 {}
T {0.8 V: a follower's V_GS on top of V_BE does not fit under 1.08 V at -40 C).} -40 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2300 0 0 {name=Mpe l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2330 0 0 {name=l_Mpe_D sig_type=std_logic lab=e}
C {lab_pin.sym} 180 2300 0 1 {name=l_Mpe_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 2270 0 0 {name=l_Mpe_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2300 0 0 {name=l_Mpe_B sig_type=std_logic lab=vdd}
T {pnp's emitter current: about half a PMOS unit (L 4u) of PTAT/R; V_BE moves only} 320 2240 0 0 0.2 0.2 {}
T {logarithmically with it} 320 2262 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1100 2300 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=2u l=5u m=8}
C {lab_pin.sym} 1120 2270 0 0 {name=l_Q1_E sig_type=std_logic lab=e}
C {lab_pin.sym} 1080 2300 0 1 {name=l_Q1_B sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 2330 0 0 {name=l_Q1_C sig_type=std_logic lab=vss}
T {vertical pnp, base and collector at vss: 8 emitters of 2u x 5u (80 um2) keep V_BE} 1220 2240 0 0 0.2 0.2 {}
T {at 0.5 uA near 0.63 V at 27 C and 0.76 V at -40 C} 1220 2262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2300 0 0 {name=Mot l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2270 0 0 {name=l_Mot_D sig_type=std_logic lab=tl}
C {lab_pin.sym} 1980 2300 0 1 {name=l_Mot_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 2330 0 0 {name=l_Mot_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2300 0 0 {name=l_Mot_B sig_type=std_logic lab=vss}
T {OTA tail: about half a bias unit (L 16u)} 2120 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2560 0 0 {name=Mo1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2530 0 0 {name=l_Mo1_D sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 2560 0 1 {name=l_Mo1_G sig_type=std_logic lab=s}
C {lab_pin.sym} 220 2590 0 0 {name=l_Mo1_S sig_type=std_logic lab=tl}
C {lab_pin.sym} 220 2560 0 0 {name=l_Mo1_B sig_type=std_logic lab=vss}
T {OTA pair, 16 um2 a side (sigma(Vos) about 1.3 mV: 0.2% of V_BE); s on the} 320 2500 0 0 0.2 0.2 {}
T {diode side, e on the output side: the loop's feedback is negative} 320 2522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2560 0 0 {name=Mo2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2530 0 0 {name=l_Mo2_D sig_type=std_logic lab=og}
C {lab_pin.sym} 1080 2560 0 1 {name=l_Mo2_G sig_type=std_logic lab=e}
C {lab_pin.sym} 1120 2590 0 0 {name=l_Mo2_S sig_type=std_logic lab=tl}
C {lab_pin.sym} 1120 2560 0 0 {name=l_Mo2_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2560 0 0 {name=Mo3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2590 0 0 {name=l_Mo3_D sig_type=std_logic lab=d1}
C {lab_pin.sym} 1980 2560 0 1 {name=l_Mo3_G sig_type=std_logic lab=d1}
C {lab_pin.sym} 2020 2530 0 0 {name=l_Mo3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 2560 0 0 {name=l_Mo3_B sig_type=std_logic lab=vdd}
T {OTA load, L 8u (its output resistance is the loop's gain)} 2120 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 2560 0 0 {name=Mo4 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 2590 0 0 {name=l_Mo4_D sig_type=std_logic lab=og}
C {lab_pin.sym} 2880 2560 0 1 {name=l_Mo4_G sig_type=std_logic lab=d1}
C {lab_pin.sym} 2920 2530 0 0 {name=l_Mo4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 2560 0 0 {name=l_Mo4_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2820 0 0 {name=Mg l=8u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2850 0 0 {name=l_Mg_D sig_type=std_logic lab=s}
C {lab_pin.sym} 180 2820 0 1 {name=l_Mg_G sig_type=std_logic lab=og}
C {lab_pin.sym} 220 2790 0 0 {name=l_Mg_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2820 0 0 {name=l_Mg_B sig_type=std_logic lab=vdd}
T {output: 7 fingers of 2u x 8u carry V_BE/R and the PTAT/R sink at s (about 1.16 uA at} 320 2760 0 0 0.2 0.2 {}
T {27 C); L 8u so the copy follows though its drain sits 0.1 to 0.4 V apart} 320 2782 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2820 0 0 {name=Mps l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2790 0 0 {name=l_Mps_D sig_type=std_logic lab=s}
C {lab_pin.sym} 1080 2820 0 1 {name=l_Mps_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1120 2850 0 0 {name=l_Mps_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 2820 0 0 {name=l_Mps_B sig_type=std_logic lab=vss}
T {the PTAT/R part: a sink of about half a unit at s adds to V_BE/R in Mg} 1220 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 2820 0 0 {name=Rbe w=0.5u l=2000u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2790 0 0 {name=l_Rbe_P sig_type=std_logic lab=s}
C {lab_pin.sym} 2000 2850 0 0 {name=l_Rbe_M sig_type=std_logic lab=vss}
T {R: V_BE/R about 0.6 uA at 27 C (rppd, 0.5 um wide; the same rppd as R_iv, so the} 2120 2760 0 0 0.2 0.2 {}
T {slope's I x R_iv is a ratio of resistors); its length sets the mix} 2120 2782 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 2820 0 0 {name=Cgc model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2900 2790 0 0 {name=l_Cgc_c0 sig_type=std_logic lab=og}
C {lab_pin.sym} 2900 2850 0 0 {name=l_Cgc_c1 sig_type=std_logic lab=s}
T {Miller capacitor og-s, 0.6 pF: the loop's dominant pole (unity gain about 2 MHz)} 3020 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3080 0 0 {name=Mgc l=8u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3110 0 0 {name=l_Mgc_D sig_type=std_logic lab=nn}
C {lab_pin.sym} 180 3080 0 1 {name=l_Mgc_G sig_type=std_logic lab=og}
C {lab_pin.sym} 220 3050 0 0 {name=l_Mgc_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 3080 0 0 {name=l_Mgc_B sig_type=std_logic lab=vdd}
T {the copy: 12 fingers as Mg's, 12/7 of its current, about 2 uA into the vbr diode's stack} 320 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3080 0 0 {name=Mdr l=8u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 3050 0 0 {name=l_Mdr_D sig_type=std_logic lab=xx}
C {lab_pin.sym} 1080 3080 0 1 {name=l_Mdr_G sig_type=std_logic lab=vbr}
C {lab_pin.sym} 1120 3110 0 0 {name=l_Mdr_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 3080 0 0 {name=l_Mdr_B sig_type=std_logic lab=vss}
T {vbr diode: two bias units (w=1u l=8u each) at about 1 uA a unit, as the rectifiers' tails;} 1220 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3080 0 0 {name=Mgp l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3110 0 0 {name=l_Mgp_D sig_type=std_logic lab=og}
C {lab_pin.sym} 1980 3080 0 1 {name=l_Mgp_G sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 3050 0 0 {name=l_Mgp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 3080 0 0 {name=l_Mgp_B sig_type=std_logic lab=vdd}
T {power-down: og to vdd (Mg and its copy off, s and e fall to vss through R and the pnp)} 2120 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 3080 0 0 {name=Mrc l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 3050 0 0 {name=l_Mrc_D sig_type=std_logic lab=vbr}
C {lab_pin.sym} 2880 3080 0 1 {name=l_Mrc_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 2920 3110 0 0 {name=l_Mrc_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 3080 0 0 {name=l_Mrc_B sig_type=std_logic lab=vss}
T {power-down: vbr to vss} 3020 3020 0 0 0.2 0.2 {}
T {its drain held at the rectifiers' tail level by Mx, so a unit on vbr copies at every supply} 1220 3064 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3340 0 0 {name=Mx l=2u w=2.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3310 0 0 {name=l_Mx_D sig_type=std_logic lab=nn}
C {lab_pin.sym} 180 3340 0 1 {name=l_Mx_G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 3370 0 0 {name=l_Mx_S sig_type=std_logic lab=xx}
C {lab_pin.sym} 220 3340 0 0 {name=l_Mx_B sig_type=std_logic lab=vss}
T {the diode's drain at the rectifiers' tail level: gate on vcm (the chain's common mode), three} 320 3280 0 0 0.2 0.2 {}
T {0.9u x 2u units (a rectifier's devices; 0.67 uA each, 0.4 in a rectifier at zero input), so xx = vcm - V_GS} 320 3302 0 0 0.2 0.2 {}
T {tracks the tails' V_DS about 25 mV under it (0.35 to 0.53 V from 1.08 to 1.32 V): their DIBL (1.6%/0.1 V at L 8u)} 320 3324 0 0 0.2 0.2 {}
T {no longer moves the slope with the supply (it did by +-2.4%)} 320 3346 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3340 0 0 {name=Mf l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 3310 0 0 {name=l_Mf_D sig_type=std_logic lab=fd}
C {lab_pin.sym} 1080 3340 0 1 {name=l_Mf_G sig_type=std_logic lab=nn}
C {lab_pin.sym} 1120 3370 0 0 {name=l_Mf_S sig_type=std_logic lab=vbr}
C {lab_pin.sym} 1120 3340 0 0 {name=l_Mf_B sig_type=std_logic lab=vss}
T {follower: vbr = nn - V_GS, which closes the diode; L 4u for V_GS: nn - xx >= 0.1 V (5 U_T) at ff, 1.32 V, -40 to 105 C} 1220 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3340 0 0 {name=Mfs l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3310 0 0 {name=l_Mfs_D sig_type=std_logic lab=vbr}
C {lab_pin.sym} 1980 3340 0 1 {name=l_Mfs_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 3370 0 0 {name=l_Mfs_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 3340 0 0 {name=l_Mfs_B sig_type=std_logic lab=vss}
T {the follower's sink: about half a unit} 2120 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 3340 0 0 {name=Mnc l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 3310 0 0 {name=l_Mnc_D sig_type=std_logic lab=nn}
C {lab_pin.sym} 2880 3340 0 1 {name=l_Mnc_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 2920 3370 0 0 {name=l_Mnc_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 3340 0 0 {name=l_Mnc_B sig_type=std_logic lab=vss}
T {power-down: nn to vss} 3020 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3600 0 0 {name=Mfh l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3630 0 0 {name=l_Mfh_D sig_type=std_logic lab=fd}
C {lab_pin.sym} 180 3600 0 1 {name=l_Mfh_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 3570 0 0 {name=l_Mfh_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 3600 0 0 {name=l_Mfh_B sig_type=std_logic lab=vdd}
T {the follower's header, off in power-down, so Mf's drain is not held at vdd then (design review R26)} 320 3540 0 0 0.2 0.2 {}
