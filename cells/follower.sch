v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower  bootstrap source follower driving the photodiode anode} -160 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=lCC_c0 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 0 {name=lCC_c1 sig_type=std_logic lab=g}
T {Cc about 0.34 pF, couples IN onto the follower gate} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RH w=0.5u l=200u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=lRH_p sig_type=std_logic lab=vgb}
C {lab_pin.sym} 0 230 0 0 {name=lRH_m sig_type=std_logic lab=g}
T {DC bias of G, about 540 kOhm, 0.85 MHz high-pass with Cc} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M4 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=5.7p as=7.2p pd=32.28u ps=42.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 370 0 1 {name=lM4_d sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=lM4_g sig_type=std_logic lab=g}
C {lab_pin.sym} 20 430 0 1 {name=lM4_s sig_type=std_logic lab=anode}
C {lab_pin.sym} 20 400 0 1 {name=lM4_b sig_type=std_logic lab=vss}
T {follower, 0.1 mA, weak inversion} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M5 l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X ad=76p as=79p pd=415.2u ps=435.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 570 0 1 {name=lM5_d sig_type=std_logic lab=anode}
C {lab_pin.sym} -20 600 0 0 {name=lM5_g sig_type=std_logic lab=bnf}
C {lab_pin.sym} 20 630 0 1 {name=lM5_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=lM5_b sig_type=std_logic lab=vss}
T {sink 0.1 mA, weak inversion; L of 0.5 um for the follower gain} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RF w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=lRF_p sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 0 830 0 0 {name=lRF_m sig_type=std_logic lab=bnf}
T {sink gate filter, about 26 kOhm} 30 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CF model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=lCF_c0 sig_type=std_logic lab=bnf}
C {lab_pin.sym} 0 1030 0 0 {name=lCF_c1 sig_type=std_logic lab=vss}
T {sink gate filter, 0.6 pF, corner near 10 MHz} 30 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MH l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 240 30 0 1 {name=lMH_d sig_type=std_logic lab=g}
C {lab_pin.sym} 200 0 0 0 {name=lMH_g sig_type=std_logic lab=holdb}
C {lab_pin.sym} 240 -30 0 1 {name=lMH_s sig_type=std_logic lab=vgb}
C {lab_pin.sym} 240 0 0 1 {name=lMH_b sig_type=std_logic lab=vdd}
T {hold switch, PMOS because G sits near 0.8 V} 250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 200 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 240 230 0 1 {name=lMDP_d sig_type=std_logic lab=holdb}
C {lab_pin.sym} 200 200 0 0 {name=lMDP_g sig_type=std_logic lab=boot_dis}
C {lab_pin.sym} 240 170 0 1 {name=lMDP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 200 0 1 {name=lMDP_b sig_type=std_logic lab=vdd}
T {hold driver, low when BOOT_DIS is high} 250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 400 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 240 370 0 1 {name=lMDN_d sig_type=std_logic lab=holdb}
C {lab_pin.sym} 200 400 0 0 {name=lMDN_g sig_type=std_logic lab=boot_dis}
C {lab_pin.sym} 240 430 0 1 {name=lMDN_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 400 0 1 {name=lMDN_b sig_type=std_logic lab=vss}
T {hold driver pull-down} 250 440 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p2 lab=in}
C {opin.sym} -200 120 0 0 {name=p3 lab=anode}
C {ipin.sym} -200 160 0 0 {name=p4 lab=vgb}
C {ipin.sym} -200 200 0 0 {name=p5 lab=vbnf}
C {ipin.sym} -200 240 0 0 {name=p6 lab=boot_dis}
