v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rssi_iv: RSSI current-to-voltage stage with the fast and slow filters} -40 -240 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=isum}
C {iopin.sym} -200 120 0 0 {name=p4 lab=iped}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vbp}
C {iopin.sym} -200 240 0 0 {name=p7 lab=rf_short}
C {iopin.sym} -200 280 0 0 {name=p8 lab=slow_q}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vfil}
C {iopin.sym} -200 360 0 0 {name=p10 lab=en}
C {iopin.sym} -200 400 0 0 {name=p11 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Ms1 l=4u w=192u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l_Ms1_D sig_type=std_logic lab=isum}
C {lab_pin.sym} 180 0 0 1 {name=l_Ms1_G sig_type=std_logic lab=isum}
C {lab_pin.sym} 220 -30 0 0 {name=l_Ms1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l_Ms1_B sig_type=std_logic lab=vdd}
T {--- isum mirror, 1:1. W=192u L=4u (48 fingers): ~0.07 uA/um at 13.6 uA, weak inversion, so} 320 -60 0 0 0.2 0.2 {}
T {the output keeps Vds - Vdsat >= 0.1 V under niv at ss_hot (1.08 V); L=4u: its output's Vds} 320 -38 0 0 0.2 0.2 {}
T {(vdd - niv) moves with the supply, and at L=2u that moved the slope by +-0.6% over 1.08 to} 320 -16 0 0 0.2 0.2 {}
T {1.32 V (the held reading); 768 um2 a side for matching (a gain error is a slope error).} 320 6 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=Ms2 l=4u w=192u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l_Ms2_D sig_type=std_logic lab=niv}
C {lab_pin.sym} 1080 0 0 1 {name=l_Ms2_G sig_type=std_logic lab=isum}
C {lab_pin.sym} 1120 -30 0 0 {name=l_Ms2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l_Ms2_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Mp1 l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l_Mp1_D sig_type=std_logic lab=iped}
C {lab_pin.sym} 1980 0 0 1 {name=l_Mp1_G sig_type=std_logic lab=iped}
C {lab_pin.sym} 2020 -30 0 0 {name=l_Mp1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l_Mp1_B sig_type=std_logic lab=vdd}
T {--- pedestal: iped (0.8 uA) diode, one 6u/6u finger; x6 copy as six such fingers. 36 um2 a finger:} 2120 -60 0 0 0.2 0.2 {}
T {with 2u/2u fingers the x6 mirror's mismatch moved the pin at 100 uV by ~14 mV (sigma, tt: R13)} 2120 -38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 0 0 0 {name=Mp2 l=6u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 30 0 0 {name=l_Mp2_D sig_type=std_logic lab=ped}
C {lab_pin.sym} 2880 0 0 1 {name=l_Mp2_G sig_type=std_logic lab=iped}
C {lab_pin.sym} 2920 -30 0 0 {name=l_Mp2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 0 0 0 {name=l_Mp2_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=Mn1 l=8u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l_Mn1_D sig_type=std_logic lab=ped}
C {lab_pin.sym} 180 260 0 1 {name=l_Mn1_G sig_type=std_logic lab=ped}
C {lab_pin.sym} 220 290 0 0 {name=l_Mn1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 260 0 0 {name=l_Mn1_B sig_type=std_logic lab=vss}
T {NMOS 1:1 mirror sinks the 4.8 uA pedestal from niv; 8u/8u (64 um2) for matching, L for low gds (niv swings} 320 200 0 0 0.2 0.2 {}
T {0.3 V across the range; gds there bends the curve); Vds - Vdsat >= 0.49 V everywhere. Two 4 um fingers each (ng=2),} 320 222 0 0 0.2 0.2 {}
T {drawn A B B A between dummies: a common centroid needs two of each.} 320 244 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 260 0 0 {name=Mn2 l=8u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 0 {name=l_Mn2_D sig_type=std_logic lab=niv}
C {lab_pin.sym} 1080 260 0 1 {name=l_Mn2_G sig_type=std_logic lab=ped}
C {lab_pin.sym} 1120 290 0 0 {name=l_Mn2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 260 0 0 {name=l_Mn2_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 260 0 0 {name=Mio l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l_Mio_D sig_type=std_logic lab=flr}
C {lab_pin.sym} 1980 260 0 1 {name=l_Mio_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 230 0 0 {name=l_Mio_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 260 0 0 {name=l_Mio_B sig_type=std_logic lab=vdd}
T {--- Io ~1 uA from vbp (L=2u, the bias cell's PMOS unit; 1.2-1.4 uA as drawn, narrow width, not} 2120 200 0 0 0.2 0.2 {}
T {critical) into the floor node: keeps the shunt conducting when dI is near 0 or below.} 2120 222 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 260 0 0 {name=Riv w=0.5u l=106.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 230 0 0 {name=l_Riv_P sig_type=std_logic lab=niv}
C {lab_pin.sym} 2900 290 0 0 {name=l_Riv_M sig_type=std_logic lab=flr}
T {--- R_iv = 55 kOhm rppd (260 ohm/sq, 0.5 um wide, 211 squares): 5.5 mV/dB at niv for} 3020 200 0 0 0.2 0.2 {}
T {0.1 uA/dB; the follower's body effect leaves ~4.3 mV/dB at the pin (tt).} 3020 222 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 520 0 0 {name=Civ model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 490 0 0 {name=l_Civ_c0 sig_type=std_logic lab=niv}
C {lab_pin.sym} 200 550 0 0 {name=l_Civ_c1 sig_type=std_logic lab=vss}
T {C_niv = 2 pF MIM on the I-V node: first pole at 1.4 MHz, takes the 4 MHz rectifier} 320 460 0 0 0.2 0.2 {}
T {ripple off before R_f.} 320 482 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=Mrp l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 490 0 0 {name=l_Mrp_D sig_type=std_logic lab=fa}
C {lab_pin.sym} 1080 520 0 1 {name=l_Mrp_G sig_type=std_logic lab=flr}
C {lab_pin.sym} 1120 550 0 0 {name=l_Mrp_S sig_type=std_logic lab=frs}
C {lab_pin.sym} 1120 520 0 0 {name=l_Mrp_B sig_type=std_logic lab=vss}
T {--- regulated floor. Replica of sfbuf's follower (w=20u l=1u at 10 uA): w=2u l=1u at} 1220 460 0 0 0.2 0.2 {}
T {1 uA, same density, same 2 um fingers. Its drain current is forced to equal the 1 uA} 1220 482 0 0 0.2 0.2 {}
T {sink XMsk through the PMOS mirror XMpa/XMpb; the loop sets flr = V(frs) + V_GS.} 1220 504 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 520 0 0 {name=Rs w=0.5u l=180u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 490 0 0 {name=l_Rs_P sig_type=std_logic lab=frs}
C {lab_pin.sym} 2000 550 0 0 {name=l_Rs_M sig_type=std_logic lab=vss}
T {the lift: the replica's 1 uA (PTAT/R) through 94 kOhm rppd (0.5 um wide, 360 squares)} 2120 460 0 0 0.2 0.2 {}
T {= 0.094 V at 27 C, PTAT: it lifts the floor and the whole output, and its rise with T} 2120 482 0 0 0.2 0.2 {}
T {(0.38 mV/K) trims the intercept's drift (the chain's gain and the rectifier's knee: design} 2120 504 0 0 0.2 0.2 {}
T {review R24) now that the slope holds, with the shunt below keeping the sink saturated.} 2120 526 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 520 0 0 {name=Mpa l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 550 0 0 {name=l_Mpa_D sig_type=std_logic lab=fa}
C {lab_pin.sym} 2880 520 0 1 {name=l_Mpa_G sig_type=std_logic lab=fa}
C {lab_pin.sym} 2920 490 0 0 {name=l_Mpa_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 520 0 0 {name=l_Mpa_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=Mpb l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l_Mpb_D sig_type=std_logic lab=fx}
C {lab_pin.sym} 180 780 0 1 {name=l_Mpb_G sig_type=std_logic lab=fa}
C {lab_pin.sym} 220 750 0 0 {name=l_Mpb_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 780 0 0 {name=l_Mpb_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 780 0 0 {name=Msk l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 750 0 0 {name=l_Msk_D sig_type=std_logic lab=fx}
C {lab_pin.sym} 1080 780 0 1 {name=l_Msk_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1120 810 0 0 {name=l_Msk_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 780 0 0 {name=l_Msk_B sig_type=std_logic lab=vss}
T {1 uA sink from vbn, sets the replica's current: one bias unit (w=1u l=8u, the bias} 1220 720 0 0 0.2 0.2 {}
T {cell's unit), the same finger as the follower's tail, so the replica sits at the follower's} 1220 742 0 0 0.2 0.2 {}
T {density at every corner.} 1220 764 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 780 0 0 {name=Msh l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 750 0 0 {name=l_Msh_D sig_type=std_logic lab=flr}
C {lab_pin.sym} 1980 780 0 1 {name=l_Msh_G sig_type=std_logic lab=fx}
C {lab_pin.sym} 2020 810 0 0 {name=l_Msh_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 780 0 0 {name=l_Msh_B sig_type=std_logic lab=vss}
T {shunt: carries Io + dI (1 to ~8.5 uA) from flr to vss; w=2u l=2u keeps its gate (fx) at 0.22 V or} 2120 720 0 0 0.2 0.2 {}
T {more at ff, 105 C, so the sink XMsk stays saturated (at w=4u l=1u fx fell to 0.145 V there: the} 2120 742 0 0 0.2 0.2 {}
T {lift's current fell 20% short of PTAT and the reading drifted 3 dB at ff), and itself saturated at} 2120 764 0 0 0.2 0.2 {}
T {12 uA (at w=1u l=4u it was not, and the floor loop's margin fell to 44 deg at tt).} 2120 786 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 780 0 0 {name=Cc model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 2900 750 0 0 {name=l_Cc_c0 sig_type=std_logic lab=fx}
C {lab_pin.sym} 2900 810 0 0 {name=l_Cc_c1 sig_type=std_logic lab=flr}
T {Miller capacitor fx-flr: dominant pole of the floor loop (loop UGB ~ gm_rep/Cc).} 3020 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1040 0 0 {name=Rf w=0.5u l=1946u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1010 0 0 {name=l_Rf_P sig_type=std_logic lab=niv}
C {lab_pin.sym} 200 1070 0 0 {name=l_Rf_M sig_type=std_logic lab=vfil}
T {--- filter. R_f = 1 MOhm rppd (0.5 um wide, 3846 squares) to C_fast = 0.8 pF: tau ~1.1 us} 320 980 0 0 0.2 0.2 {}
T {with the C_niv pole and the follower gate (1.3 us measured with 1 pF).} 320 1002 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1040 0 0 {name=Cf model=cap_cmim w=23.1u l=23.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 0 {name=l_Cf_c0 sig_type=std_logic lab=vfil}
C {lab_pin.sym} 1100 1070 0 0 {name=l_Cf_c1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 1040 0 0 {name=Cs model=cap_cmim w=112.5u l=112.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1010 0 0 {name=l_Cs_c0 sig_type=std_logic lab=cs}
C {lab_pin.sym} 2000 1070 0 0 {name=l_Cs_c1 sig_type=std_logic lab=vss}
T {C_slow = 19 pF (12670 um2) joined to vfil by a transmission gate while slow_q = 1 and} 2120 980 0 0 0.2 0.2 {}
T {held at the floor node flr while slow_q = 0: a defined state (a floating C_slow left the} 2120 1002 0 0 0.2 0.2 {}
T {operating point unsolvable at ss_cold), and the open gate's NMOS then sits at} 2120 1024 0 0 0.2 0.2 {}
T {V_GS = -V(flr) ~ -0.3 V, so its leakage out of vfil (through R_f, 1 MOhm) is ~1000x} 2120 1046 0 0 0.2 0.2 {}
T {below V_GS = 0 (holding C_slow at vss drew 17-26 nA, -14 to -26 mV on vfil, at ff_hot);} 2120 1068 0 0 0.2 0.2 {}
T {what leaks goes into the regulated floor. L = 2u; on resistance ~15 kOhm x 19 pF << 20 us.} 2120 1090 0 0 0.2 0.2 {}
T {On each mode change the sequencer shorts R_f and drops rssi_valid while C_slow charges.} 2120 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1040 0 0 {name=Msn l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1010 0 0 {name=l_Msn_D sig_type=std_logic lab=vfil}
C {lab_pin.sym} 2880 1040 0 1 {name=l_Msn_G sig_type=std_logic lab=sqb}
C {lab_pin.sym} 2920 1070 0 0 {name=l_Msn_S sig_type=std_logic lab=cs}
C {lab_pin.sym} 2920 1040 0 0 {name=l_Msn_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=Msp l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1330 0 0 {name=l_Msp_D sig_type=std_logic lab=vfil}
C {lab_pin.sym} 180 1300 0 1 {name=l_Msp_G sig_type=std_logic lab=sqbn}
C {lab_pin.sym} 220 1270 0 0 {name=l_Msp_S sig_type=std_logic lab=cs}
C {lab_pin.sym} 220 1300 0 0 {name=l_Msp_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1300 0 0 {name=Msd l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1270 0 0 {name=l_Msd_D sig_type=std_logic lab=cs}
C {lab_pin.sym} 1080 1300 0 1 {name=l_Msd_G sig_type=std_logic lab=sqbn}
C {lab_pin.sym} 1120 1330 0 0 {name=l_Msd_S sig_type=std_logic lab=flr}
C {lab_pin.sym} 1120 1300 0 0 {name=l_Msd_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=Mrn l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l_Mrn_D sig_type=std_logic lab=niv}
C {lab_pin.sym} 1980 1300 0 1 {name=l_Mrn_G sig_type=std_logic lab=rfb}
C {lab_pin.sym} 2020 1330 0 0 {name=l_Mrn_S sig_type=std_logic lab=vfil}
C {lab_pin.sym} 2020 1300 0 0 {name=l_Mrn_B sig_type=std_logic lab=vss}
T {rf_short: transmission gate across R_f (on resistance ~20 kOhm << 1 MOhm; L = 0.5u} 2120 1240 0 0 0.2 0.2 {}
T {for low leakage across R_f when open).} 2120 1262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1300 0 0 {name=Mrp2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1330 0 0 {name=l_Mrp2_D sig_type=std_logic lab=niv}
C {lab_pin.sym} 2880 1300 0 1 {name=l_Mrp2_G sig_type=std_logic lab=rfbn}
C {lab_pin.sym} 2920 1270 0 0 {name=l_Mrp2_S sig_type=std_logic lab=vfil}
C {lab_pin.sym} 2920 1300 0 0 {name=l_Mrp2_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1560 0 0 {name=Is1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l_Is1n_D sig_type=std_logic lab=sqbn}
C {lab_pin.sym} 180 1560 0 1 {name=l_Is1n_G sig_type=std_logic lab=slow_q}
C {lab_pin.sym} 220 1590 0 0 {name=l_Is1n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1560 0 0 {name=l_Is1n_B sig_type=std_logic lab=vss}
T {--- own inverters on vdd (R7): two in a row give the true and complement gate levels} 320 1500 0 0 0.2 0.2 {}
T {at the rails from the sequencer's 0/vdd levels. Minimum-ish devices, no static current.} 320 1522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1560 0 0 {name=Is1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1590 0 0 {name=l_Is1p_D sig_type=std_logic lab=sqbn}
C {lab_pin.sym} 1080 1560 0 1 {name=l_Is1p_G sig_type=std_logic lab=slow_q}
C {lab_pin.sym} 1120 1530 0 0 {name=l_Is1p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1560 0 0 {name=l_Is1p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1560 0 0 {name=Is2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l_Is2n_D sig_type=std_logic lab=sqb}
C {lab_pin.sym} 1980 1560 0 1 {name=l_Is2n_G sig_type=std_logic lab=sqbn}
C {lab_pin.sym} 2020 1590 0 0 {name=l_Is2n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1560 0 0 {name=l_Is2n_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1560 0 0 {name=Is2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1590 0 0 {name=l_Is2p_D sig_type=std_logic lab=sqb}
C {lab_pin.sym} 2880 1560 0 1 {name=l_Is2p_G sig_type=std_logic lab=sqbn}
C {lab_pin.sym} 2920 1530 0 0 {name=l_Is2p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 1560 0 0 {name=l_Is2p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1820 0 0 {name=Ir1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1790 0 0 {name=l_Ir1n_D sig_type=std_logic lab=rfbn}
C {lab_pin.sym} 180 1820 0 1 {name=l_Ir1n_G sig_type=std_logic lab=rf_short}
C {lab_pin.sym} 220 1850 0 0 {name=l_Ir1n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1820 0 0 {name=l_Ir1n_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1820 0 0 {name=Ir1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1850 0 0 {name=l_Ir1p_D sig_type=std_logic lab=rfbn}
C {lab_pin.sym} 1080 1820 0 1 {name=l_Ir1p_G sig_type=std_logic lab=rf_short}
C {lab_pin.sym} 1120 1790 0 0 {name=l_Ir1p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1820 0 0 {name=l_Ir1p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1820 0 0 {name=Ir2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1790 0 0 {name=l_Ir2n_D sig_type=std_logic lab=rfb}
C {lab_pin.sym} 1980 1820 0 1 {name=l_Ir2n_G sig_type=std_logic lab=rfbn}
C {lab_pin.sym} 2020 1850 0 0 {name=l_Ir2n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1820 0 0 {name=l_Ir2n_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1820 0 0 {name=Ir2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1850 0 0 {name=l_Ir2p_D sig_type=std_logic lab=rfb}
C {lab_pin.sym} 2880 1820 0 1 {name=l_Ir2p_G sig_type=std_logic lab=rfbn}
C {lab_pin.sym} 2920 1790 0 0 {name=l_Ir2p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 1820 0 0 {name=l_Ir2p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2000 0 0 {name=MPs l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2030 0 0 {name=l_MPs_D sig_type=std_logic lab=isum}
C {lab_pin.sym} 180 2000 0 1 {name=l_MPs_G sig_type=std_logic lab=en}
C {lab_pin.sym} 220 1970 0 0 {name=l_MPs_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2000 0 0 {name=l_MPs_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2000 0 0 {name=MPp l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2030 0 0 {name=l_MPp_D sig_type=std_logic lab=iped}
C {lab_pin.sym} 1080 2000 0 1 {name=l_MPp_G sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 1970 0 0 {name=l_MPp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 2000 0 0 {name=l_MPp_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2000 0 0 {name=MPu l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2030 0 0 {name=l_MPu_D sig_type=std_logic lab=fa}
C {lab_pin.sym} 1980 2000 0 1 {name=l_MPu_G sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 1970 0 0 {name=l_MPu_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 2000 0 0 {name=l_MPu_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=MNp l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=l_MNp_D sig_type=std_logic lab=ped}
C {lab_pin.sym} 180 2200 0 1 {name=l_MNp_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 2230 0 0 {name=l_MNp_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2200 0 0 {name=l_MNp_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2200 0 0 {name=MNf l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2170 0 0 {name=l_MNf_D sig_type=std_logic lab=flr}
C {lab_pin.sym} 1080 2200 0 1 {name=l_MNf_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 1120 2230 0 0 {name=l_MNf_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 2200 0 0 {name=l_MNf_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2200 0 0 {name=MNx l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2170 0 0 {name=l_MNx_D sig_type=std_logic lab=fx}
C {lab_pin.sym} 1980 2200 0 1 {name=l_MNx_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 2020 2230 0 0 {name=l_MNx_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2200 0 0 {name=l_MNx_B sig_type=std_logic lab=vss}
T {--- power-down (en = 0, pd = 1): the diode nodes isum, iped and fa held at vdd, ped, the floor} 320 1900 0 0 0.2 0.2 {}
T {flr and the loop node fx at vss; niv (through R_iv), vfil (through R_f) and C_slow's plate} 320 1922 0 0 0.2 0.2 {}
T {(through XMsd, on while slow_q = 0, which the sequencer's reset gives) follow flr to vss.} 320 1944 0 0 0.2 0.2 {}
T {No switch sits on vfil or niv, whose leakage would move the RSSI (R_f is 1 MOhm).} 320 1966 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2500 0 0 {name=MIb l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2530 0 0 {name=l_MIb_D sig_type=std_logic lab=fbs}
C {lab_pin.sym} 180 2500 0 1 {name=l_MIb_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 2470 0 0 {name=l_MIb_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2500 0 0 {name=l_MIb_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2500 0 0 {name=MSb l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2530 0 0 {name=l_MSb_D sig_type=std_logic lab=flr}
C {lab_pin.sym} 1080 2500 0 1 {name=l_MSb_G sig_type=std_logic lab=rfbn}
C {lab_pin.sym} 1120 2470 0 0 {name=l_MSb_S sig_type=std_logic lab=fbs}
C {lab_pin.sym} 1120 2500 0 0 {name=l_MSb_B sig_type=std_logic lab=vdd}
T {--- wake boost: 4 uA (four PMOS units from vbp) into the floor node while rf_short = 1,} 320 2420 0 0 0.2 0.2 {}
T {so the floor, niv, vfil and C_slow's plate (about 24 pF in all) rise from the power-down} 320 2442 0 0 0.2 0.2 {}
T {state in about 3 us, not the 19 us that Mio's 0.7 uA took at ss_cold (design review R12);} 320 2464 0 0 0.2 0.2 {}
T {the shunt sinks it while the floor regulates, and it is off once the short ends} 320 2486 0 0 0.2 0.2 {}
T {XMsd parks C_slow on the floor while slow_q = 0: w=0.5u l=10u (~90 kOhm) hides its 19 pF} 1220 1360 0 0 0.2 0.2 {}
T {from the floor loop past ~100 kHz; at w=1u l=1u (5 kOhm) it left 44.5 deg of phase margin (tt)} 1220 1382 0 0 0.2 0.2 {}
