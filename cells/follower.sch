v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -620 -680 500 -680 {}
L 4 500 -680 500 40 {}
L 4 500 40 -620 40 {}
L 4 -620 40 -620 -680 {}
N -500 -400 -420 -400 {lab=boot_dis}
N -420 -450 -420 -400 {lab=boot_dis}
N -420 -400 -420 -350 {lab=boot_dis}
N -380 -450 -380 -480 {lab=vdd}
N -380 -350 -380 -320 {lab=vss}
N -380 -420 -380 -400 {lab=holdb}
N -380 -400 -380 -380 {lab=holdb}
N -380 -400 -240 -400 {lab=holdb}
N -500 -550 -200 -550 {lab=vgb}
N -200 -550 -80 -550 {lab=vgb}
N -80 -550 -80 -430 {lab=vgb}
N -200 -550 -200 -430 {lab=vgb}
N -200 -370 -80 -370 {lab=g}
N -80 -370 80 -370 {lab=g}
N 80 -370 180 -370 {lab=g}
N -500 -210 80 -210 {lab=in}
N 80 -210 80 -290 {lab=in}
N 80 -370 80 -350 {lab=g}
N -500 -600 220 -600 {lab=vdd}
N 220 -600 220 -400 {lab=vdd}
N 220 -340 220 -280 {lab=anode}
N 220 -280 220 -130 {lab=anode}
N 220 -280 400 -280 {lab=anode}
N 220 -100 220 -70 {lab=vss}
N -500 -160 -160 -160 {lab=vbnf}
N -160 -100 0 -100 {lab=bnf}
N 0 -100 180 -100 {lab=bnf}
N -500 20 0 20 {lab=vss}
N 0 20 220 20 {lab=vss}
N 0 -20 0 20 {lab=vss}
N 0 -100 0 -80 {lab=bnf}
N 220 -70 220 20 {lab=vss}
T {hold driver, low when
BOOT_DIS is high} -360 -525 0 0 0.2 0.2 {}
T {hold driver pull-down} -340 -312 0 0 0.2 0.2 {}
T {hold switch,
PMOS because G
sits near 0.8 V} -190 -360 0 0 0.2 0.2 {}
T {DC bias of G, about
540 kOhm, 0.85 MHz
high-pass with Cc} -60 -360 0 0 0.2 0.2 {}
T {Cc about 0.34 pF,
couples IN onto the
follower gate} 90 -282 0 0 0.2 0.2 {}
T {follower, 0.1 mA,
weak inversion} 230 -330 0 0 0.2 0.2 {}
T {sink 0.1 mA, weak inversion;
L of 0.5 um for the
follower gain} 230 -60 0 0 0.2 0.2 {}
T {sink gate filter,
about 26 kOhm} -140 -90 0 0 0.2 0.2 {}
T {sink gate filter,
0.6 pF, corner
near 10 MHz} 75 -90 0 0 0.2 0.2 {}
T {follower  bootstrap source follower driving the photodiode anode} -600 -660 0 0 0.5 0.5 {}
C {iopin.sym} -500 -600 0 1 {name=p0 lab=vdd}
C {iopin.sym} -500 20 0 1 {name=p1 lab=vss}
C {ipin.sym} -500 -210 0 0 {name=p2 lab=in}
C {opin.sym} 400 -280 0 0 {name=p3 lab=anode}
C {ipin.sym} -500 -550 0 0 {name=p4 lab=vgb}
C {ipin.sym} -500 -160 0 0 {name=p5 lab=vbnf}
C {ipin.sym} -500 -400 0 0 {name=p6 lab=boot_dis}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -450 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -350 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {vdd.sym} -380 -480 0 0 {name=l1 lab=vdd global=false}
C {gnd.sym} -380 -320 0 0 {name=l2 lab=vss global=false}
C {lab_wire.sym} -290 -400 0 1 {name=l3 sig_type=std_logic lab=holdb}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -400 0 0 {name=MH l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" text_size_3=0 text_size_4=0 text_layer_3=0 text_layer_4=0}
C {lab_pin.sym} -200 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rhigh.sym} -80 -400 0 0 {name=RH w=0.5u l=200u model=rhigh body=vss spiceprefix=X b=0 m=1 text_size_3=0 text_layer_3=0}
C {lab_wire.sym} 140 -370 0 1 {name=l5 sig_type=std_logic lab=g}
C {sg13g2_pr/cap_cmim.sym} 80 -320 2 1 {name=CC model=cap_cmim w=15u l=15u m=1 spiceprefix=X text_size_5=0 text_layer_5=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -370 0 0 {name=M4 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=5.7p as=7.2p pd=32.28u ps=42.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" text_size_3=0 text_size_4=0 text_layer_3=0 text_layer_4=0}
C {lab_pin.sym} 220 -370 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M5 l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X ad=76p as=79p pd=415.2u ps=435.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/rppd.sym} -160 -130 0 0 {name=RF w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0 text_layer_3=0}
C {sg13g2_pr/cap_cmim.sym} 0 -50 0 0 {name=CF model=cap_cmim w=20u l=20u m=1 spiceprefix=X text_size_5=0 text_layer_5=0}
C {lab_wire.sym} 120 -100 0 1 {name=l7 sig_type=std_logic lab=bnf}
