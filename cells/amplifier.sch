v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amplifier  PMOS-input cascoded common-source gain stage} -160 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X ad=8.36p as=10.01p pd=47.04u ps=58.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 30 0 1 {name=lM1_d sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=lM1_g sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=lM1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=lM1_b sig_type=std_logic lab=vdd}
T {input, minimum L, gm/Id near 11 at 0.24 mA, gm about 2.6 mS} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.13u w=44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X ad=8.36p as=10.01p pd=47.04u ps=58.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 230 0 1 {name=lM2_d sig_type=std_logic lab=out}
C {lab_pin.sym} -20 200 0 0 {name=lM2_g sig_type=std_logic lab=vbc}
C {lab_pin.sym} 20 170 0 1 {name=lM2_s sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 200 0 1 {name=lM2_b sig_type=std_logic lab=vdd}
T {cascode, same density as M1 to keep its Vsd low} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.8p as=5.3p pd=21.52u ps=32.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 370 0 1 {name=lM3_d sig_type=std_logic lab=out}
C {lab_pin.sym} -20 400 0 0 {name=lM3_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 430 0 1 {name=lM3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=lM3_b sig_type=std_logic lab=vss}
T {load mirror of the 10 uA bench diode, 1 um for output resistance} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=lCW1_c0 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 630 0 0 {name=lCW1_c1 sig_type=std_logic lab=vss}
T {input wire, gate strap and PD_K route} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=lCW2_c0 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 830 0 0 {name=lCW2_c1 sig_type=std_logic lab=vss}
T {output wire to feedback and ADC} 30 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=lCW3_c0 sig_type=std_logic lab=n1}
C {lab_pin.sym} 0 1030 0 0 {name=lCW3_c1 sig_type=std_logic lab=vss}
T {cascode node strap} 30 1040 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p2 lab=in}
C {opin.sym} -200 120 0 0 {name=p3 lab=out}
C {ipin.sym} -200 160 0 0 {name=p4 lab=vbn}
C {ipin.sym} -200 200 0 0 {name=p5 lab=vbc}
