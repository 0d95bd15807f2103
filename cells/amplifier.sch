v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amplifier  PMOS-input cascoded common-source gain stage} -160 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=66u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X ad=12.54p as=13.64p pd=70.56u ps=82.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 30 0 1 {name=lM1_d sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=lM1_g sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=lM1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=lM1_b sig_type=std_logic lab=vdd}
T {input, minimum L, 0.66 mA; density set by the headroom deck} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.13u w=660u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X ad=125.4p as=128.7p pd=682.8u ps=705.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 230 0 1 {name=lM2_d sig_type=std_logic lab=out}
C {lab_pin.sym} -20 200 0 0 {name=lM2_g sig_type=std_logic lab=vbc}
C {lab_pin.sym} 20 170 0 1 {name=lM2_s sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 200 0 1 {name=lM2_b sig_type=std_logic lab=vdd}
T {cascode, ten times M1, weak inversion so its Vsd stays small} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=1u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=11.4p as=12.9p pd=64.56u ps=75.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 370 0 1 {name=lM3_d sig_type=std_logic lab=out}
C {lab_pin.sym} -20 400 0 0 {name=lM3_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 430 0 1 {name=lM3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=lM3_b sig_type=std_logic lab=vss}
T {load, 60 times the 10 uA bench diode, 1 um for output resistance} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MCL l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 240 -30 0 1 {name=lMCL_d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 0 0 0 {name=lMCL_g sig_type=std_logic lab=vcl}
C {lab_pin.sym} 240 30 0 1 {name=lMCL_s sig_type=std_logic lab=in}
C {lab_pin.sym} 240 0 0 1 {name=lMCL_b sig_type=std_logic lab=vss}
T {overload clamp, conducts once IN is 0.1 V under its dark level} 250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 200 0 0 {name=RX w=1u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 170 0 0 {name=lRX_p sig_type=std_logic lab=out}
C {lab_pin.sym} 220 230 0 0 {name=lRX_m sig_type=std_logic lab=nx}
C {sg13g2_pr/cap_cmim.sym} 220 400 0 0 {name=CX model=cap_cmim w=30u l=30u m=4 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=lCX_c0 sig_type=std_logic lab=nx}
C {lab_pin.sym} 220 430 0 0 {name=lCX_c1 sig_type=std_logic lab=vss}
T {output shunt, RX loads OUT above a few MHz; its damping follows Rf over RX, both rppd} 250 440 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p2 lab=in}
C {opin.sym} -200 120 0 0 {name=p3 lab=out}
C {ipin.sym} -200 160 0 0 {name=p4 lab=vbn}
C {ipin.sym} -200 200 0 0 {name=p5 lab=vbc}
C {ipin.sym} -200 240 0 0 {name=p6 lab=vcl}
