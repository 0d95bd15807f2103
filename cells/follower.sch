v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -620 -680 780 -680 {}
L 4 780 -680 780 40 {}
L 4 780 40 -620 40 {}
L 4 -620 40 -620 -680 {}
N -500 -400 -420 -400 {lab=boot_dis}
N -420 -450 -420 -400 {lab=boot_dis}
N -420 -400 -420 -350 {lab=boot_dis}
N -380 -450 -380 -480 {lab=vdd}
N -380 -350 -380 -320 {lab=vss}
N -380 -420 -380 -400 {lab=holdb}
N -380 -400 -380 -380 {lab=holdb}
N -380 -400 -300 -400 {lab=holdb}
N -300 -450 -300 -400 {lab=holdb}
N -300 -400 -300 -350 {lab=holdb}
N -260 -450 -260 -480 {lab=vdd}
N -260 -350 -260 -320 {lab=vss}
N -260 -420 -260 -400 {lab=hold}
N -260 -400 -260 -380 {lab=hold}
N -260 -400 -160 -400 {lab=hold}
N -500 -550 -120 -550 {lab=vgb}
N -120 -550 40 -550 {lab=vgb}
N 40 -550 200 -550 {lab=vgb}
N -120 -550 -120 -430 {lab=vgb}
N 40 -550 40 -430 {lab=vgb}
N 200 -550 200 -430 {lab=vgb}
N -120 -370 40 -370 {lab=g}
N 40 -370 200 -370 {lab=g}
N 200 -370 360 -370 {lab=g}
N 360 -370 460 -370 {lab=g}
N 360 -370 360 -350 {lab=g}
N -500 -210 360 -210 {lab=in}
N 360 -210 360 -290 {lab=in}
N -500 -600 500 -600 {lab=vdd}
N 500 -600 500 -400 {lab=vdd}
N 500 -340 500 -280 {lab=anode}
N 500 -280 500 -130 {lab=anode}
N 500 -280 680 -280 {lab=anode}
N 500 -100 500 -70 {lab=vss}
N -500 -160 -160 -160 {lab=vbnf}
N -160 -100 160 -100 {lab=bnf}
N 160 -100 460 -100 {lab=bnf}
N 160 -100 160 -80 {lab=bnf}
N -500 20 160 20 {lab=vss}
N 160 20 500 20 {lab=vss}
N 160 -20 160 20 {lab=vss}
N 500 -70 500 20 {lab=vss}
T {holdb driver, MDN minimum.
MDP is 1 um by 10 um, so
holdb rises slowly and MHN
still conducts as MHP turns
off, which halves the step
on G} -470 -300 0 0 0.2 0.2 {}
T {hold driver for the
MHN gate, minimum
length} -310 -300 0 0 0.2 0.2 {}
T {hold switch NMOS, L of
0.5 um for the lowest
threshold. With MHP 0.73
kOhm at 0.59 V, ss_cold} -150 -355 0 0 0.2 0.2 {}
T {hold switch PMOS, its well
at vgb against the body
effect. Width held down by
its load on G with the
bootstrap on} 10 -355 0 0 0.2 0.2 {}
T {DC bias of G, about
540 kOhm, 0.85 MHz
high-pass with Cc} 220 -360 0 0 0.2 0.2 {}
T {Cc about 0.34 pF,
couples IN onto the
follower gate} 370 -282 0 0 0.2 0.2 {}
T {follower, 0.1 mA,
weak inversion} 510 -330 0 0 0.2 0.2 {}
T {sink 0.1 mA, weak inversion;
L of 0.5 um for the
follower gain} 510 -60 0 0 0.2 0.2 {}
T {sink gate filter,
about 26 kOhm} -140 -90 0 0 0.2 0.2 {}
T {sink gate filter,
0.6 pF, corner
near 10 MHz} 235 -90 0 0 0.2 0.2 {}
T {follower  bootstrap source follower driving the photodiode anode} -600 -660 0 0 0.5 0.5 {}
C {iopin.sym} -500 -600 0 1 {name=p0 lab=vdd}
C {iopin.sym} -500 20 0 1 {name=p1 lab=vss}
C {ipin.sym} -500 -210 0 0 {name=p2 lab=in}
C {opin.sym} 680 -280 0 0 {name=p3 lab=anode}
C {ipin.sym} -500 -550 0 0 {name=p4 lab=vgb}
C {ipin.sym} -500 -160 0 0 {name=p5 lab=vbnf}
C {ipin.sym} -500 -400 0 0 {name=p6 lab=boot_dis}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -450 0 0 {name=MDP l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -350 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {vdd.sym} -380 -480 0 0 {name=l1 lab=vdd global=false}
C {gnd.sym} -380 -320 0 0 {name=l2 lab=vss global=false}
C {lab_wire.sym} -340 -400 0 1 {name=l3 sig_type=std_logic lab=holdb}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -450 0 0 {name=MBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -350 0 0 {name=MBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {vdd.sym} -260 -480 0 0 {name=l8 lab=vdd global=false}
C {gnd.sym} -260 -320 0 0 {name=l9 lab=vss global=false}
C {lab_wire.sym} -190 -400 0 1 {name=l10 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -400 0 0 {name=MHN l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=4.24p as=3.04p pd=26.12u ps=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" text_size_3=0 text_size_4=0 text_layer_3=0 text_layer_4=0}
C {lab_pin.sym} -120 -400 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -400 0 0 {name=MHP l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=3.04p as=4.24p pd=17.52u ps=26.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" text_size_3=0 text_size_4=0 text_layer_3=0 text_layer_4=0}
C {lab_pin.sym} 0 -400 0 0 {name=l12 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 40 -400 0 1 {name=l4 sig_type=std_logic lab=vgb}
C {sg13g2_pr/rhigh.sym} 200 -400 0 0 {name=RH w=0.5u l=200u model=rhigh body=vss spiceprefix=X b=0 m=1 text_size_3=0 text_layer_3=0}
C {lab_wire.sym} 420 -370 0 1 {name=l5 sig_type=std_logic lab=g}
C {sg13g2_pr/cap_cmim.sym} 360 -320 2 1 {name=CC model=cap_cmim w=15u l=15u m=1 spiceprefix=X text_size_5=0 text_layer_5=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -370 0 0 {name=M4 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=5.7p as=7.2p pd=32.28u ps=42.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" text_size_3=0 text_size_4=0 text_layer_3=0 text_layer_4=0}
C {lab_pin.sym} 500 -370 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=M5 l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X ad=76p as=79p pd=415.2u ps=435.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/rppd.sym} -160 -130 0 0 {name=RF w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0 text_layer_3=0}
C {sg13g2_pr/cap_cmim.sym} 160 -50 0 0 {name=CF model=cap_cmim w=20u l=20u m=1 spiceprefix=X text_size_5=0 text_layer_5=0}
C {lab_wire.sym} 380 -100 0 1 {name=l7 sig_type=std_logic lab=bnf}
