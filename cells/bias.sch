v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -630 -525 790 -525 {}
L 4 790 -525 790 430 {}
L 4 790 430 -630 430 {}
L 4 -630 430 -630 -525 {}
T {bias  bench-current mirrors, cascode replica, anode level and replica photodiode} -610 -505 0 0 0.5 0.5 {}
T {bench current} -545 240 0 0 0.3 0.3 {}
T {bench-current diode,
1/60 of M3} -550 285 0 0 0.2 0.2 {}
T {replica photodiode} -545 -260 0 0 0.3 0.3 {}
T {about 3.1 kOhm in series
with CR, as the follower
drives the anode; its lead
lifts the replica margin} -545 -60 0 0 0.2 0.2 {}
T {replica photodiode, 0.2 pF,
the bootstrapped junction
as the replica loop sees it;
sets REF's supply response
to OUT's} -545 5 0 0 0.2 0.2 {}
T {PMOS reference} -430 -448 0 0 0.3 0.3 {}
T {10 uA into the
PMOS diode} -370 285 0 0 0.2 0.2 {}
T {PMOS reference
diode} -395 -330 0 1 0.2 0.2 {}
T {sink bias} -250 -448 0 0 0.3 0.3 {}
T {10 uA for the
sink bias diode} -190 -330 0 0 0.2 0.2 {}
T {sink diode,
1/10 of M5} -150 285 0 0 0.2 0.2 {}
T {cascode replica} -110 -448 0 0 0.3 0.3 {}
T {cascode replica of M1,
5 of its 12 fingers,
diode through M2S;
its output is VBC} -50 -330 0 0 0.2 0.2 {}
T {cascode replica of M2,
half its fingers} -50 -175 0 0 0.2 0.2 {}
T {cascode replica of M3,
5 of its 12 fingers} -50 -15 0 0 0.2 0.2 {}
T {VBN filters} -150 -5 0 0 0.3 0.3 {}
T {VBN filter,
about 21 kOhm} -155 165 0 0 0.2 0.2 {}
T {VBN filter, 0.34 pF,
corner near 22 MHz} -155 200 0 0 0.2 0.2 {}
T {replica VBN filter,
as RN; a shared VBN
quietened by both
gates cost 3 deg of
main loop margin} -15 165 0 0 0.2 0.2 {}
T {replica VBN filter,
as CN} -15 235 0 0 0.2 0.2 {}
T {replica follower} 100 -448 0 0 0.3 0.3 {}
T {15 uA into the
replica follower} 190 -335 0 0 0.2 0.2 {}
T {replica follower, one
finger of M4 at its
density} 200 -275 0 0 0.2 0.2 {}
T {VGB decoupling 2.4 pF,
keeps G still in hold} 270 -195 0 0 0.2 0.2 {}
T {replica sink, 3/20 of M5,
takes back the 15 uA} 150 285 0 0 0.2 0.2 {}
T {divider top, 17 units
of 5.5 um} 335 -20 0 0 0.2 0.2 {}
T {divider bottom, 2 units;
anode keeps 0.25 V under
IN at full light} 335 280 0 0 0.2 0.2 {}
T {VBC decoupling
against the
cascode gate} 215 -20 0 0 0.2 0.2 {}
T {clamp replica} 430 -448 0 0 0.3 0.3 {}
T {20 uA into the clamp
replica and its drop
resistor} 490 -335 0 0 0.2 0.2 {}
T {clamp replica, 10 times
the clamp width} 470 -120 0 1 0.2 0.2 {}
T {10 uA across 10 kOhm,
clamp level 0.1 V under
the replica} 535 -85 0 0 0.2 0.2 {}
T {10 uA out of the
clamp level} 530 285 0 0 0.2 0.2 {}
T {clamp gate
decoupling,
0.15 pF} 675 275 0 0 0.2 0.2 {}
N -550 340 -440 340 {lab=ibias}
N -440 340 -440 370 {lab=ibias}
N -550 -200 -500 -200 {lab=refd}
N -440 370 -420 370 {lab=ibias}
N -380 340 -380 -340 {lab=vbp}
N -380 -340 -340 -340 {lab=vbp}
N -340 -340 -340 -370 {lab=vbp}
N -340 -370 -240 -370 {lab=vbp}
N -200 -340 -200 340 {lab=vbnf}
N -200 340 -160 340 {lab=vbnf}
N -160 340 -160 370 {lab=vbnf}
N -60 -340 -60 -250 {lab=s1}
N -100 -370 -100 -220 {lab=vbc}
N -100 -220 -100 -190 {lab=vbc}
N -100 -190 -60 -190 {lab=vbc}
N -60 -190 -60 -90 {lab=vbc}
N -60 -60 -60 -30 {lab=vss}
N 140 -340 140 -260 {lab=vgb}
N 140 -260 180 -260 {lab=vgb}
N 180 -260 180 -230 {lab=vgb}
N 180 -230 180 -200 {lab=vgb}
N 140 -200 140 340 {lab=va}
N -160 370 100 370 {lab=vbnf}
N 320 -30 320 340 {lab=va}
N 180 -370 440 -370 {lab=vbp}
N 480 -340 480 -190 {lab=vcd}
N 480 -190 520 -190 {lab=vcd}
N 520 -190 520 -160 {lab=vcd}
N -60 -90 480 -90 {lab=vbc}
N 480 -90 480 -130 {lab=vbc}
N 520 -100 520 340 {lab=vcl}
N 520 -100 720 -100 {lab=vcl}
N 520 340 660 340 {lab=vcl}
N -550 -400 480 -400 {lab=vdd}
N -550 400 660 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 370 0 1 {name=MB0 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" text_size_2=0 text_size_3=0 text_size_4=0 text_layer_2=0 text_layer_3=0 text_layer_4=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 370 0 0 {name=MN1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" text_size_2=0 text_size_3=0 text_size_4=0 text_layer_2=0 text_layer_3=0 text_layer_4=0}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -370 0 1 {name=MP0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" text_size_3=0 text_size_4=0 text_layer_3=0 text_layer_4=0}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -370 0 0 {name=MP1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" text_size_3=0 text_size_4=0 text_layer_3=0 text_layer_4=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 370 0 1 {name=MBF l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=7.6p as=10.6p pd=41.52u ps=62.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" text_size_2=0 text_size_3=0 text_size_4=0 text_layer_2=0 text_layer_3=0 text_layer_4=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -370 0 1 {name=MP2 l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" text_size_3=0 text_size_4=0 text_layer_3=0 text_layer_4=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -230 0 1 {name=M4R l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.7p as=1.7p pd=10.68u ps=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" text_size_3=0 text_size_4=0 text_layer_3=0 text_layer_4=0}
C {sg13g2_pr/cap_cmim.sym} -500 -110 0 0 {name=CR model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X text_size_5=0 text_layer_5=0}
C {sg13g2_pr/rppd.sym} -500 -170 0 0 {name=RS w=1u l=12u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0 text_layer_3=0}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -370 0 0 {name=M1S l=0.13u w=27.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X ad=6.05p as=6.05p pd=35.2u ps=35.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" text_size_3=0 text_size_4=0 text_layer_3=0 text_layer_4=0}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -220 0 0 {name=M2S l=0.13u w=330u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X ad=62.7p as=66p pd=341.4u ps=364u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" text_size_3=0 text_size_4=0 text_layer_3=0 text_layer_4=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -60 0 0 {name=M3S l=1u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X ad=5.5p as=5.5p pd=32.2u ps=32.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/rppd.sym} 320 -60 0 0 {name=RT w=1u l=93.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0 text_layer_3=0}
C {sg13g2_pr/rppd.sym} 320 370 0 0 {name=RB w=1u l=11u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0 text_layer_3=0}
C {sg13g2_pr/cap_cmim.sym} 180 -170 0 0 {name=CG model=cap_cmim w=40u l=40u m=1 spiceprefix=X text_size_5=0 text_layer_5=0}
C {sg13g2_pr/rppd.sym} -140 60 0 0 {name=RN w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0 text_layer_3=0}
C {sg13g2_pr/cap_cmim.sym} -140 120 0 0 {name=CN model=cap_cmim w=15u l=15u m=1 spiceprefix=X text_size_5=0 text_layer_5=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -370 0 0 {name=MPC l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" text_size_3=0 text_size_4=0 text_layer_3=0 text_layer_4=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -160 0 1 {name=MCR l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=7.6p as=10.6p pd=41.52u ps=62.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" text_size_3=0 text_size_4=0 text_layer_3=0 text_layer_4=0}
C {sg13g2_pr/rppd.sym} 520 -130 0 0 {name=RCL w=1u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0 text_layer_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 370 0 0 {name=MNL l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" text_size_2=0 text_size_3=0 text_size_4=0 text_layer_2=0 text_layer_3=0 text_layer_4=0}
C {sg13g2_pr/cap_cmim.sym} 660 370 0 0 {name=CCL model=cap_cmim w=10u l=10u m=1 spiceprefix=X text_size_5=0 text_layer_5=0}
C {sg13g2_pr/cap_cmim.sym} 200 -60 0 0 {name=CB model=cap_cmim w=15u l=15u m=1 spiceprefix=X text_size_5=0 text_layer_5=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 370 0 0 {name=M5R l=0.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=11.4p as=14.4p pd=62.28u ps=82.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" text_size_2=0 text_size_3=0 text_size_4=0 text_layer_2=0 text_layer_3=0 text_layer_4=0}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=RNR w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0 text_layer_3=0}
C {sg13g2_pr/cap_cmim.sym} 0 120 0 0 {name=CNR model=cap_cmim w=15u l=15u m=1 spiceprefix=X text_size_5=0 text_layer_5=0}
C {lab_pin.sym} -480 370 0 0 {name=l1 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_pin.sym} -500 -140 0 0 {name=l2 sig_type=std_logic lab=rc}
C {lab_pin.sym} -500 -80 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 370 0 1 {name=l4 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} -380 -250 0 1 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -380 -370 0 0 {name=l6 sig_type=std_logic lab=vdd text_size_0=0.2}
C {lab_pin.sym} -200 -370 0 1 {name=l7 sig_type=std_logic lab=vdd text_size_0=0.2}
C {lab_wire.sym} -200 -250 0 1 {name=l8 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} -200 370 0 0 {name=l9 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_pin.sym} -60 -370 0 1 {name=l10 sig_type=std_logic lab=vdd text_size_0=0.2}
C {lab_wire.sym} -60 -300 0 0 {name=l11 sig_type=std_logic lab=s1}
C {lab_pin.sym} -60 -220 0 1 {name=l12 sig_type=std_logic lab=vdd text_size_0=0.2}
C {lab_pin.sym} -100 -60 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -60 -30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 30 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -140 90 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -140 150 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 30 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 90 0 0 {name=l19 sig_type=std_logic lab=vbnr}
C {lab_pin.sym} 0 150 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -370 0 0 {name=l21 sig_type=std_logic lab=vdd text_size_0=0.2}
C {lab_wire.sym} 140 -305 0 0 {name=l22 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 140 -230 0 0 {name=l23 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_pin.sym} 180 -140 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_wire.sym} 140 200 0 1 {name=l25 sig_type=std_logic lab=va}
C {lab_pin.sym} 140 370 0 1 {name=l26 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_pin.sym} 200 -30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_wire.sym} 320 200 0 1 {name=l28 sig_type=std_logic lab=va}
C {lab_wire.sym} 300 -370 0 1 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 -370 0 1 {name=l30 sig_type=std_logic lab=vdd text_size_0=0.2}
C {lab_wire.sym} 480 -280 0 1 {name=l31 sig_type=std_logic lab=vcd}
C {lab_pin.sym} 480 -160 0 0 {name=l32 sig_type=std_logic lab=vss text_size_0=0.2}
C {lab_wire.sym} 100 -90 0 1 {name=l33 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 480 370 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 520 370 0 1 {name=l35 sig_type=std_logic lab=vss text_size_0=0.2}
C {iopin.sym} -550 -400 0 1 {name=p0 lab=vdd}
C {iopin.sym} -550 400 0 1 {name=p1 lab=vss}
C {ipin.sym} -550 340 0 0 {name=p2 lab=ibias}
C {opin.sym} 720 80 0 0 {name=p3 lab=vbn}
C {opin.sym} 720 40 0 0 {name=p4 lab=vbnf}
C {opin.sym} 720 0 0 0 {name=p5 lab=vbc}
C {opin.sym} 720 -40 0 0 {name=p6 lab=vgb}
C {opin.sym} 720 120 0 0 {name=p7 lab=vbnr}
C {iopin.sym} -550 -200 0 1 {name=p8 lab=refd}
C {opin.sym} 720 -100 0 0 {name=p9 lab=vcl}
