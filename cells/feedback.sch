v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback  switched rppd transimpedance network} -160 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RF w=0.5u l=50.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=lRF_p sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 0 {name=lRF_m sig_type=std_logic lab=out}
T {25 kOhm high-range resistor} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RL w=1u l=11.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=lRL_p sig_type=std_logic lab=in}
C {lab_pin.sym} 0 430 0 0 {name=lRL_m sig_type=std_logic lab=br}
T {low branch, 25k in parallel gives 2.5k plus 1/gm1} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CL model=cap_cmim w=9.5u l=9.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=lCL_c0 sig_type=std_logic lab=br}
C {lab_pin.sym} 0 630 0 0 {name=lCL_c1 sig_type=std_logic lab=in}
T {Cf_l about 140 fF, alone in the low range since there is no Cf_h} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MS l=0.3u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=11.4p as=12.9p pd=64.56u ps=75.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 770 0 1 {name=lMS_d sig_type=std_logic lab=br}
C {lab_pin.sym} -20 800 0 0 {name=lMS_g sig_type=std_logic lab=rangeb}
C {lab_pin.sym} 20 830 0 1 {name=lMS_s sig_type=std_logic lab=out}
C {lab_pin.sym} 20 800 0 1 {name=lMS_b sig_type=std_logic lab=vss}
T {NMOS half, carries at the slow corners; L above minimum for a lower threshold} 30 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 1030 0 1 {name=lMDP_d sig_type=std_logic lab=rangeb}
C {lab_pin.sym} -20 1000 0 0 {name=lMDP_g sig_type=std_logic lab=range}
C {lab_pin.sym} 20 970 0 1 {name=lMDP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=lMDP_b sig_type=std_logic lab=vdd}
T {switch driver, high when RANGE is low} 30 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 240 -30 0 1 {name=lMDN_d sig_type=std_logic lab=rangeb}
C {lab_pin.sym} 200 0 0 0 {name=lMDN_g sig_type=std_logic lab=range}
C {lab_pin.sym} 240 30 0 1 {name=lMDN_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=lMDN_b sig_type=std_logic lab=vss}
T {switch driver pull-down} 250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 600 0 0 {name=MSP l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=6.08p as=8.48p pd=33.52u ps=50.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 240 630 0 1 {name=lMSP_d sig_type=std_logic lab=br}
C {lab_pin.sym} 200 600 0 0 {name=lMSP_g sig_type=std_logic lab=range}
C {lab_pin.sym} 240 570 0 1 {name=lMSP_s sig_type=std_logic lab=out}
C {lab_pin.sym} 240 600 0 1 {name=lMSP_b sig_type=std_logic lab=vdd}
T {PMOS half, carries at the fast corners where OUT is high} 250 640 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p2 lab=in}
C {ipin.sym} -200 120 0 0 {name=p3 lab=out}
C {ipin.sym} -200 160 0 0 {name=p4 lab=range}
