v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amplifier  PMOS-input cascoded common-source gain stage} -280 -360 0 0 0.5 0.5 {}
T {overload clamp, conducts
once IN is 0.1 V under
its dark level} -135 -285 0 1 0.2 0.2 {}
T {input, minimum L, 0.66 mA;
density set by the headroom deck} -30 -110 0 1 0.2 0.2 {}
T {cascode, ten times M1, weak
inversion so its Vsd stays small} -30 10 0 1 0.2 0.2 {}
T {load, 60 times the 10 uA
bench diode, 1 um for
output resistance} -30 210 0 1 0.2 0.2 {}
T {output shunt, RX loads OUT above a few MHz;
its damping follows Rf over RX, both rppd;
19 um leaves pm_high 2.8 deg over 55 at ff_hot} 200 300 0 0 0.2 0.2 {}
N -240 -300 -120 -300 {lab=vdd}
N -120 -300 20 -300 {lab=vdd}
N 20 -300 110 -300 {lab=vdd}
N -240 340 20 340 {lab=vss}
N 20 340 110 340 {lab=vss}
N 110 340 180 340 {lab=vss}
N -120 -230 -120 -300 {lab=vdd}
N -240 -200 -160 -200 {lab=vcl}
N -120 -170 -120 -120 {lab=in}
N -120 -200 -60 -200 {lab=vss}
N -240 -120 -120 -120 {lab=in}
N -120 -120 -20 -120 {lab=in}
N 20 -150 20 -300 {lab=vdd}
N 20 -120 110 -120 {lab=vdd}
N 110 -120 110 -300 {lab=vdd}
N 20 -90 20 -30 {lab=n1}
N -240 0 -20 0 {lab=vbc}
N 20 0 110 0 {lab=vdd}
N 110 0 110 -120 {lab=vdd}
N -240 200 -20 200 {lab=vbn}
N 20 30 20 100 {lab=out}
N 20 100 20 170 {lab=out}
N 20 230 20 340 {lab=vss}
N 20 200 110 200 {lab=vss}
N 110 200 110 340 {lab=vss}
N 20 100 180 100 {lab=out}
N 180 100 840 100 {lab=out}
N 180 100 180 120 {lab=out}
N 180 180 180 240 {lab=nx}
N 180 300 180 340 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.13u w=66u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X ad=12.54p as=13.64p pd=70.56u ps=82.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.13u w=660u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X ad=125.4p as=128.7p pd=682.8u ps=705.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=1u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=11.4p as=12.9p pd=64.56u ps=75.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -200 0 0 {name=MCL l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/rppd.sym} 180 150 0 0 {name=RX w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0 text_layer_3=0}
C {sg13g2_pr/cap_cmim.sym} 180 270 0 1 {name=CX model=cap_cmim w=30u l=30u m=4 spiceprefix=X text_size_5=0 text_layer_5=0}
C {lab_pin.sym} -60 -200 0 1 {name=lMCL_b sig_type=std_logic lab=vss}
C {lab_wire.sym} 20 -60 0 0 {name=ln1 sig_type=std_logic lab=n1}
C {lab_wire.sym} 180 210 0 0 {name=lnx sig_type=std_logic lab=nx}
C {iopin.sym} -240 -300 0 1 {name=p0 lab=vdd}
C {iopin.sym} -240 340 0 1 {name=p1 lab=vss}
C {ipin.sym} -240 -120 0 0 {name=p2 lab=in}
C {opin.sym} 840 100 0 0 {name=p3 lab=out}
C {ipin.sym} -240 200 0 0 {name=p4 lab=vbn}
C {ipin.sym} -240 0 0 0 {name=p5 lab=vbc}
C {ipin.sym} -240 -200 0 0 {name=p6 lab=vcl}
