v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sfbuf: the RSSI output's source follower} -40 -240 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=in}
C {iopin.sym} -200 120 0 0 {name=p4 lab=out}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -200 200 0 0 {name=p6 lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mf l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_Mf_D sig_type=std_logic lab=vd}
C {lab_pin.sym} 180 0 0 1 {name=l_Mf_G sig_type=std_logic lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l_Mf_S sig_type=std_logic lab=out}
C {lab_pin.sym} 220 0 0 0 {name=l_Mf_B sig_type=std_logic lab=vss}
T {follower: w=20u (10 fingers of 2 um) l=1u at 10 uA + the load's pin/100k: 0.5 uA/um,} 320 -60 0 0 0.2 0.2 {}
T {moderate-to-weak inversion, V_GS ~0.3 V at tt; bulk at vss (no isolated p-well).} 320 -38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=Mt l=8u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l_Mt_D sig_type=std_logic lab=out}
C {lab_pin.sym} 1080 0 0 1 {name=l_Mt_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1120 30 0 0 {name=l_Mt_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l_Mt_B sig_type=std_logic lab=vss}
T {tail: 10 uA from vbn: ten bias units (w=1u l=8u each, the bias cell's unit); Vdsat ~0.1 V.} 1220 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Mpd l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l_Mpd_D sig_type=std_logic lab=out}
C {lab_pin.sym} 1980 0 0 1 {name=l_Mpd_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 2020 30 0 0 {name=l_Mpd_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l_Mpd_B sig_type=std_logic lab=vss}
T {power-down (pd = 1): holds the rssi pin at vss; off while enabled (a follower} 2120 -60 0 0 0.2 0.2 {}
T {output, so its leakage is of no account)} 2120 -38 0 0 0.2 0.2 {}

T {rssi_iv's floor replicates this V_GS (w=2u l=1u at 1 uA): keep the same L and finger width} 320 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=Mh l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l_Mh_D sig_type=std_logic lab=vd}
C {lab_pin.sym} 180 260 0 1 {name=l_Mh_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 230 0 0 {name=l_Mh_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 260 0 0 {name=l_Mh_B sig_type=std_logic lab=vdd}
T {header (pd = 1: off): with the follower off at V_GS = 0 its 20 um leaked 0.44 uA at ff, 1.32 V, 105 C;} 320 200 0 0 0.2 0.2 {}
T {two off devices in series leak as the small PMOS alone. w=4u l=0.5u: ~1 kOhm on, 20 mV at 17 uA} 320 222 0 0 0.2 0.2 {}
