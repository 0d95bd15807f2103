v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias  bench-current mirrors, cascode replica, anode level and replica photodiode} -160 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -30 0 1 {name=lMB0_d sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=lMB0_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=lMB0_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=lMB0_b sig_type=std_logic lab=vss}
T {bench-current diode, 1/60 of M3} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 170 0 1 {name=lMN1_d sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 200 0 0 {name=lMN1_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=lMN1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=lMN1_b sig_type=std_logic lab=vss}
T {10 uA into the PMOS diode} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 430 0 1 {name=lMP0_d sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 400 0 0 {name=lMP0_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 370 0 1 {name=lMP0_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=lMP0_b sig_type=std_logic lab=vdd}
T {PMOS reference diode} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 630 0 1 {name=lMP1_d sig_type=std_logic lab=vbnf}
C {lab_pin.sym} -20 600 0 0 {name=lMP1_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 570 0 1 {name=lMP1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=lMP1_b sig_type=std_logic lab=vdd}
T {10 uA for the sink bias diode} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MBF l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=7.6p as=10.6p pd=41.52u ps=62.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 770 0 1 {name=lMBF_d sig_type=std_logic lab=vbnf}
C {lab_pin.sym} -20 800 0 0 {name=lMBF_g sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 20 830 0 1 {name=lMBF_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=lMBF_b sig_type=std_logic lab=vss}
T {sink diode, 1/10 of M5} 30 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP2 l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 1030 0 1 {name=lMP2_d sig_type=std_logic lab=vgb}
C {lab_pin.sym} -20 1000 0 0 {name=lMP2_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 970 0 1 {name=lMP2_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=lMP2_b sig_type=std_logic lab=vdd}
T {15 uA into the replica follower} 30 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=M4R l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.7p as=1.7p pd=10.68u ps=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 240 -30 0 1 {name=lM4R_d sig_type=std_logic lab=vgb}
C {lab_pin.sym} 200 0 0 0 {name=lM4R_g sig_type=std_logic lab=vgb}
C {lab_pin.sym} 240 30 0 1 {name=lM4R_s sig_type=std_logic lab=va}
C {lab_pin.sym} 240 0 0 1 {name=lM4R_b sig_type=std_logic lab=vss}
T {replica follower, one finger of M4 at its density} 250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 800 0 0 {name=CR model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=lCR_c0 sig_type=std_logic lab=rc}
C {lab_pin.sym} 220 830 0 0 {name=lCR_c1 sig_type=std_logic lab=vss}
T {replica photodiode, 0.2 pF, the bootstrapped junction as the replica loop sees it; sets REF's supply response to OUT's} 250 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 600 0 0 {name=RS w=1u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 570 0 0 {name=lRS_p sig_type=std_logic lab=refd}
C {lab_pin.sym} 220 630 0 0 {name=lRS_m sig_type=std_logic lab=rc}
T {about 3.1 kOhm in series with CR, as the follower drives the anode; its lead lifts the replica margin} 250 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 200 0 0 {name=M1S l=0.13u w=27.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X ad=6.05p as=6.05p pd=35.2u ps=35.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 460 230 0 1 {name=lM1S_d sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 200 0 0 {name=lM1S_g sig_type=std_logic lab=vbc}
C {lab_pin.sym} 460 170 0 1 {name=lM1S_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 200 0 1 {name=lM1S_b sig_type=std_logic lab=vdd}
T {cascode replica of M1, 5 of its 12 fingers, diode through M2S; its output is VBC} 470 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 400 0 0 {name=M2S l=0.13u w=330u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X ad=62.7p as=66p pd=341.4u ps=364u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 460 430 0 1 {name=lM2S_d sig_type=std_logic lab=vbc}
C {lab_pin.sym} 420 400 0 0 {name=lM2S_g sig_type=std_logic lab=vbc}
C {lab_pin.sym} 460 370 0 1 {name=lM2S_s sig_type=std_logic lab=s1}
C {lab_pin.sym} 460 400 0 1 {name=lM2S_b sig_type=std_logic lab=vdd}
T {cascode replica of M2, half its fingers} 470 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 600 0 0 {name=M3S l=1u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X ad=5.5p as=5.5p pd=32.2u ps=32.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 460 570 0 1 {name=lM3S_d sig_type=std_logic lab=vbc}
C {lab_pin.sym} 420 600 0 0 {name=lM3S_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 460 630 0 1 {name=lM3S_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 600 0 1 {name=lM3S_b sig_type=std_logic lab=vss}
T {cascode replica of M3, 5 of its 12 fingers} 470 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 800 0 0 {name=RT w=1u l=93.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 770 0 0 {name=lRT_p sig_type=std_logic lab=vbc}
C {lab_pin.sym} 440 830 0 0 {name=lRT_m sig_type=std_logic lab=va}
T {divider top, 17 units of 5.5 um} 470 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 1000 0 0 {name=RB w=1u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 970 0 0 {name=lRB_p sig_type=std_logic lab=va}
C {lab_pin.sym} 440 1030 0 0 {name=lRB_m sig_type=std_logic lab=vss}
T {divider bottom, 2 units; anode keeps 0.25 V under IN at full light} 470 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 0 0 0 {name=CG model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=lCG_c0 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 660 30 0 0 {name=lCG_c1 sig_type=std_logic lab=vss}
T {VGB decoupling 2.4 pF, keeps G still in hold} 690 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 200 0 0 {name=RN w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 170 0 0 {name=lRN_p sig_type=std_logic lab=ibias}
C {lab_pin.sym} 660 230 0 0 {name=lRN_m sig_type=std_logic lab=vbn}
T {VBN filter, about 21 kOhm} 690 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 400 0 0 {name=CN model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=lCN_c0 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 430 0 0 {name=lCN_c1 sig_type=std_logic lab=vss}
T {VBN filter, 0.34 pF, corner near 22 MHz} 690 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 690 1000 0 0 {name=MPC l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 710 1030 0 1 {name=lMPC_d sig_type=std_logic lab=vcd}
C {lab_pin.sym} 670 1000 0 0 {name=lMPC_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 710 970 0 1 {name=lMPC_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 710 1000 0 1 {name=lMPC_b sig_type=std_logic lab=vdd}
T {20 uA into the clamp replica and its drop resistor} 720 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 0 0 0 {name=MCR l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=7.6p as=10.6p pd=41.52u ps=62.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 930 -30 0 1 {name=lMCR_d sig_type=std_logic lab=vcd}
C {lab_pin.sym} 890 0 0 0 {name=lMCR_g sig_type=std_logic lab=vcd}
C {lab_pin.sym} 930 30 0 1 {name=lMCR_s sig_type=std_logic lab=vbc}
C {lab_pin.sym} 930 0 0 1 {name=lMCR_b sig_type=std_logic lab=vss}
T {clamp replica, 10 times the clamp width} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 910 200 0 0 {name=RCL w=1u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 910 170 0 0 {name=lRCL_p sig_type=std_logic lab=vcd}
C {lab_pin.sym} 910 230 0 0 {name=lRCL_m sig_type=std_logic lab=vcl}
T {10 uA across 10 kOhm, clamp level 0.1 V under the replica} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 400 0 0 {name=MNL l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 930 370 0 1 {name=lMNL_d sig_type=std_logic lab=vcl}
C {lab_pin.sym} 890 400 0 0 {name=lMNL_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 930 430 0 1 {name=lMNL_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 930 400 0 1 {name=lMNL_b sig_type=std_logic lab=vss}
T {10 uA out of the clamp level} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 910 600 0 0 {name=CCL model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 910 570 0 0 {name=lCCL_c0 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 910 630 0 0 {name=lCCL_c1 sig_type=std_logic lab=vss}
T {clamp gate decoupling, 0.15 pF} 940 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 910 800 0 0 {name=CB model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 910 770 0 0 {name=lCB_c0 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 910 830 0 0 {name=lCB_c1 sig_type=std_logic lab=vss}
T {VBC decoupling against the cascode gate} 940 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 690 1200 0 0 {name=M5R l=0.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=11.4p as=14.4p pd=62.28u ps=82.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 710 1170 0 1 {name=lM5R_d sig_type=std_logic lab=va}
C {lab_pin.sym} 670 1200 0 0 {name=lM5R_g sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 710 1230 0 1 {name=lM5R_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 710 1200 0 1 {name=lM5R_b sig_type=std_logic lab=vss}
T {replica sink, 3/20 of M5, takes back the 15 uA} 720 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 1000 0 0 {name=RNR w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 970 0 0 {name=lRNR_p sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 1030 0 0 {name=lRNR_m sig_type=std_logic lab=vbnr}
T {replica VBN filter, as RN; a shared VBN quietened by both gates cost 3 deg of main loop margin} 250 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 0 0 0 {name=CNR model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=lCNR_c0 sig_type=std_logic lab=vbnr}
C {lab_pin.sym} 440 30 0 0 {name=lCNR_c1 sig_type=std_logic lab=vss}
T {replica VBN filter, as CN} 470 40 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p2 lab=ibias}
C {opin.sym} -200 120 0 0 {name=p3 lab=vbn}
C {opin.sym} -200 160 0 0 {name=p4 lab=vbnf}
C {opin.sym} -200 200 0 0 {name=p5 lab=vbc}
C {opin.sym} -200 240 0 0 {name=p6 lab=vgb}
C {opin.sym} -200 280 0 0 {name=p7 lab=vbnr}
C {iopin.sym} -200 320 0 0 {name=p8 lab=refd}
C {opin.sym} -200 360 0 0 {name=p9 lab=vcl}
