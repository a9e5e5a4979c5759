v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {seq_pwr: the sequencer's switched supply, its reset hold and its output clamps (the design review, R6)} -40 -300 0 0 0.3 0.3 {}
T {vdd_seq is off while en is low; en_seq falls with en and rises a set delay after it; the outputs are held at 0 while en_seq is low} -40 -260 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=en}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd_seq}
C {iopin.sym} -200 160 0 0 {name=p5 lab=en_seq}
C {iopin.sym} -200 200 0 0 {name=p6 lab=os_fast}
C {iopin.sym} -200 240 0 0 {name=p7 lab=rf_short}
C {iopin.sym} -200 280 0 0 {name=p8 lab=slow_q}
C {iopin.sym} -200 320 0 0 {name=p9 lab=rssi_valid}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=Mni l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_Mni_D sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 0 0 1 {name=l_Mni_G sig_type=std_logic lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l_Mni_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l_Mni_B sig_type=std_logic lab=vss}
T {en inverted (enb): the header's gate and the delay's input. Thick oxide throughout the} 320 -60 0 0 0.2 0.2 {}
T {always-on part: about 40 pA/um off at ff_hot against 4-25 nA/um for thin oxide} 320 -38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=Mpi l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l_Mpi_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 0 0 1 {name=l_Mpi_G sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 30 0 0 {name=l_Mpi_D sig_type=std_logic lab=enb}
C {lab_pin.sym} 1120 0 0 0 {name=l_Mpi_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=Mh l=0.45u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l_Mh_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 0 0 1 {name=l_Mh_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 30 0 0 {name=l_Mh_D sig_type=std_logic lab=vdd_seq}
C {lab_pin.sym} 2020 0 0 0 {name=l_Mh_B sig_type=std_logic lab=vdd}
T {header: about 0.65 kOhm at ss_cold (26 kOhm um at 50 mV), 9 uA mean at 8 MHz drops a few mV;} 2120 -60 0 0 0.2 0.2 {}
T {off at ff_hot about 1.7 nA (42 pA/um), a thin-oxide one of equal on-resistance leaks 0.3 uA} 2120 -38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 0 0 0 {name=Mnd l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 0 {name=l_Mnd_D sig_type=std_logic lab=x}
C {lab_pin.sym} 2880 0 0 1 {name=l_Mnd_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 2920 30 0 0 {name=l_Mnd_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 0 0 0 {name=l_Mnd_B sig_type=std_logic lab=vss}
T {reset delay: a weak long pull-up charges Cx (about 0.2 us at tt to the next} 3020 -60 0 0 0.2 0.2 {}
T {inverter's threshold); the pull-down empties it within ns when en falls} 3020 -38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 260 0 0 {name=Mpd l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l_Mpd_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 260 0 1 {name=l_Mpd_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 290 0 0 {name=l_Mpd_D sig_type=std_logic lab=x}
C {lab_pin.sym} 220 260 0 0 {name=l_Mpd_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 260 0 0 {name=Mnb1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 0 {name=l_Mnb1_D sig_type=std_logic lab=xb}
C {lab_pin.sym} 1080 260 0 1 {name=l_Mnb1_G sig_type=std_logic lab=x}
C {lab_pin.sym} 1120 290 0 0 {name=l_Mnb1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 260 0 0 {name=l_Mnb1_B sig_type=std_logic lab=vss}
T {two inverters square the slow ramp on x (xd); the crossing current flows once a wake} 1220 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 260 0 0 {name=Mpb1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l_Mpb1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 260 0 1 {name=l_Mpb1_G sig_type=std_logic lab=x}
C {lab_pin.sym} 2020 290 0 0 {name=l_Mpb1_D sig_type=std_logic lab=xb}
C {lab_pin.sym} 2020 260 0 0 {name=l_Mpb1_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 260 0 0 {name=Mnb2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 230 0 0 {name=l_Mnb2_D sig_type=std_logic lab=xd}
C {lab_pin.sym} 2880 260 0 1 {name=l_Mnb2_G sig_type=std_logic lab=xb}
C {lab_pin.sym} 2920 290 0 0 {name=l_Mnb2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 260 0 0 {name=l_Mnb2_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 520 0 0 {name=Mpb2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l_Mpb2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 520 0 1 {name=l_Mpb2_G sig_type=std_logic lab=xb}
C {lab_pin.sym} 220 550 0 0 {name=l_Mpb2_D sig_type=std_logic lab=xd}
C {lab_pin.sym} 220 520 0 0 {name=l_Mpb2_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=Mna l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 490 0 0 {name=l_Mna_D sig_type=std_logic lab=enq}
C {lab_pin.sym} 1080 520 0 1 {name=l_Mna_G sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 550 0 0 {name=l_Mna_S sig_type=std_logic lab=sa}
C {lab_pin.sym} 1120 520 0 0 {name=l_Mna_B sig_type=std_logic lab=vss}
T {enq = !(en & xd): en's fall reaches enq through one gate, whatever the delay holds.} 1220 460 0 0 0.2 0.2 {}
T {Thin oxide on this path only: thick oxide took 1.8 ns from en to en_seq at ss_cold; off in} 1220 482 0 0 0.2 0.2 {}
T {power-down are only the stacked NMOS pair here and Mpo, a few nA at ff_hot} 1220 504 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=Mnb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l_Mnb_D sig_type=std_logic lab=sa}
C {lab_pin.sym} 1980 520 0 1 {name=l_Mnb_G sig_type=std_logic lab=xd}
C {lab_pin.sym} 2020 550 0 0 {name=l_Mnb_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 520 0 0 {name=l_Mnb_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 520 0 0 {name=Mpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 490 0 0 {name=l_Mpa_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 520 0 1 {name=l_Mpa_G sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 550 0 0 {name=l_Mpa_D sig_type=std_logic lab=enq}
C {lab_pin.sym} 2920 520 0 0 {name=l_Mpa_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=Mpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l_Mpb_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 780 0 1 {name=l_Mpb_G sig_type=std_logic lab=xd}
C {lab_pin.sym} 220 810 0 0 {name=l_Mpb_D sig_type=std_logic lab=enq}
C {lab_pin.sym} 220 780 0 0 {name=l_Mpb_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 780 0 0 {name=Mno l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 750 0 0 {name=l_Mno_D sig_type=std_logic lab=en_seq}
C {lab_pin.sym} 1080 780 0 1 {name=l_Mno_G sig_type=std_logic lab=enq}
C {lab_pin.sym} 1120 810 0 0 {name=l_Mno_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 780 0 0 {name=l_Mno_B sig_type=std_logic lab=vss}
T {en_seq to the logic's en (its asynchronous resets and clock gate): a strong pull-down for} 1220 720 0 0 0.2 0.2 {}
T {the fall, which R4 times; a narrow pull-up (the rise follows the delay) that leaks 4 nA off} 1220 742 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=Mpo l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 750 0 0 {name=l_Mpo_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 780 0 1 {name=l_Mpo_G sig_type=std_logic lab=enq}
C {lab_pin.sym} 2020 810 0 0 {name=l_Mpo_D sig_type=std_logic lab=en_seq}
C {lab_pin.sym} 2020 780 0 0 {name=l_Mpo_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 780 0 0 {name=Mc1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 750 0 0 {name=l_Mc1_D sig_type=std_logic lab=os_fast}
C {lab_pin.sym} 2880 780 0 1 {name=l_Mc1_G sig_type=std_logic lab=enq}
C {lab_pin.sym} 2920 810 0 0 {name=l_Mc1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 780 0 0 {name=l_Mc1_B sig_type=std_logic lab=vss}
T {clamps: the outputs at their reset value (0) while en_seq is low, so the analog inverters} 3020 720 0 0 0.2 0.2 {}
T {they feed never see a floating input. Thin oxide, short: fast, and their drains sit at 0} 3020 742 0 0 0.2 0.2 {}
T {whenever they are on; off, they only see the logic's own rail} 3020 764 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1040 0 0 {name=Mc2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l_Mc2_D sig_type=std_logic lab=rf_short}
C {lab_pin.sym} 180 1040 0 1 {name=l_Mc2_G sig_type=std_logic lab=enq}
C {lab_pin.sym} 220 1070 0 0 {name=l_Mc2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1040 0 0 {name=l_Mc2_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1040 0 0 {name=Mc3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1010 0 0 {name=l_Mc3_D sig_type=std_logic lab=slow_q}
C {lab_pin.sym} 1080 1040 0 1 {name=l_Mc3_G sig_type=std_logic lab=enq}
C {lab_pin.sym} 1120 1070 0 0 {name=l_Mc3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1040 0 0 {name=l_Mc3_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1040 0 0 {name=Mc4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 0 {name=l_Mc4_D sig_type=std_logic lab=rssi_valid}
C {lab_pin.sym} 1980 1040 0 1 {name=l_Mc4_G sig_type=std_logic lab=enq}
C {lab_pin.sym} 2020 1070 0 0 {name=l_Mc4_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1040 0 0 {name=l_Mc4_B sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 1300 0 0 {name=Cx model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 0 {name=l_Cx_1 sig_type=std_logic lab=x}
C {lab_pin.sym} 200 1330 0 0 {name=l_Cx_2 sig_type=std_logic lab=vss}
T {Cx: 150 fF sets the delay with Mpd} 320 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1300 0 0 {name=Cd model=cap_cmim w=70u l=70u m=2 spiceprefix=X}
C {lab_pin.sym} 2000 1270 0 0 {name=l_Cd_1 sig_type=std_logic lab=vdd_seq}
C {lab_pin.sym} 2000 1330 0 0 {name=l_Cd_2 sig_type=std_logic lab=vss}
T {Cd: about 15 pF of MIM on the logic's rail, about 40 pF with Cdm under it, which gives the clock} 2120 1240 0 0 0.2 0.2 {}
T {edges' charge (up to 1.1 pC an edge) so the rail dips under 5% between the header's recharges;} 2120 1262 0 0 0.2 0.2 {}
T {Cdm lies under its plates} 2120 1284 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1560 0 0 {name=Mpdn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l_Mpdn_D sig_type=std_logic lab=vdd_seq}
C {lab_pin.sym} 1980 1560 0 1 {name=l_Mpdn_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 1590 0 0 {name=l_Mpdn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1560 0 0 {name=l_Mpdn_B sig_type=std_logic lab=vss}
T {Mpdn: holds the rail at vss while en is low, where it was left to leakage (0.1 mV at ff_hot:} 2120 1500 0 0 0.2 0.2 {}
T {with MOS decoupling on it the power-down bench stopped); the smallest thick-oxide device, 1%} 2120 1522 0 0 0.2 0.2 {}
T {of the header's gate on enb; it also empties the rail's 40 pF after en's fall} 2120 1544 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1560 0 0 {name=Mcd l=8u w=10u ng=1 m=75 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l_Mcd_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1560 0 1 {name=l_Mcd_G sig_type=std_logic lab=vdd_seq}
C {lab_pin.sym} 220 1590 0 0 {name=l_Mcd_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1560 0 0 {name=l_Mcd_B sig_type=std_logic lab=vss}
T {Cdm: MOS decoupling under Cd, 75 fingers of 10 x 8 um thick oxide, about 25 pF in inversion} 320 1500 0 0 0.2 0.2 {}
T {(4.2 fF/um2 at tt). The edge that loads the wake's counts takes about 1.1 pC: on Cd alone the} 320 1522 0 0 0.2 0.2 {}
T {rail fell 76 mV, against 5% of vdd. Thick oxide: no gate current while the rail is up; 8 um} 320 1544 0 0 0.2 0.2 {}
T {fingers keep the channel RC near 0.2 ns; every terminal at vss once the rail is off} 320 1566 0 0 0.2 0.2 {}
