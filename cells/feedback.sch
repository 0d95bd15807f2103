v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback  switched rppd transimpedance network} -520 -490 0 0 0.5 0.5 {}
T {25 kOhm
high-range resistor} 190 -208 0 0 0.2 0.2 {}
T {low branch, 25k in parallel
gives 2.5k plus 1/gm1} 30 -282 0 0 0.2 0.2 {}
T {Cf_l about 140 fF across Rl,
low-range peaking} -420 -218 0 0 0.2 0.2 {}
T {Cf_h at the MIM.a minimum, about 2 fF,
beside 9 fF from the open switch. The
output shunt damps the high range, so
a larger Cf_h only costs bandwidth} -280 -200 0 0 0.2 0.2 {}
T {NMOS half, carries at the
slow corners; L above minimum
for a lower threshold} 265 -154 0 0 0.2 0.2 {}
T {switch driver, high when RANGE is low} -260 -70 0 0 0.2 0.2 {}
T {switch driver pull-down} -260 45 0 0 0.2 0.2 {}
T {PMOS half, carries at the
fast corners where OUT is high} 505 -154 0 0 0.2 0.2 {}
N -520 -420 635 -420 {lab=vdd}
N -520 120 635 120 {lab=vss}
N -520 -230 -200 -230 {lab=in}
N -200 -230 -85 -230 {lab=in}
N -85 -230 30 -230 {lab=in}
N 30 -230 150 -230 {lab=in}
N 30 -230 30 -130 {lab=in}
N 90 -130 120 -130 {lab=out}
N 120 -130 120 -170 {lab=out}
N 120 -170 150 -170 {lab=out}
N -200 -290 -85 -290 {lab=br}
N -85 -290 315 -290 {lab=br}
N 315 -290 315 -260 {lab=br}
N 315 -275 555 -275 {lab=br}
N 555 -275 555 -260 {lab=br}
N 150 -170 315 -170 {lab=out}
N 315 -170 555 -170 {lab=out}
N 555 -170 665 -170 {lab=out}
N 315 -200 315 -170 {lab=out}
N 555 -200 555 -170 {lab=out}
N 555 -230 555 -226.5 {lab=vdd}
N 555 -226.5 635 -226.5 {lab=vdd}
N 635 -226.5 635 -420 {lab=vdd}
N 315 -230 315 -233 {lab=vss}
N 315 -233 370 -233 {lab=vss}
N -380 -50 -380 0 {lab=range}
N -380 0 -380 50 {lab=range}
N -520 0 -380 0 {lab=range}
N -340 -20 -340 0 {lab=rangeb}
N -340 0 -340 20 {lab=rangeb}
N -340 0 -230 0 {lab=rangeb}
N -340 -50 -340 -80 {lab=vdd}
N -340 -80 -340 -110 {lab=vdd}
N -340 50 -340 80 {lab=vss}
N -340 80 -340 120 {lab=vss}
C {sg13g2_pr/rppd.sym} 150 -200 0 1 {name=RF w=0.5u l=50.8u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0 text_layer_3=0}
C {sg13g2_pr/cap_cmim.sym} 60 -130 3 0 {name=CH model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X text_size_5=0 text_layer_5=0}
C {sg13g2_pr/rppd.sym} -85 -260 2 1 {name=RL w=1u l=11.8u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0 text_layer_3=0}
C {sg13g2_pr/cap_cmim.sym} -200 -260 0 0 {name=CL model=cap_cmim w=9.5u l=9.5u m=1 spiceprefix=X text_size_5=0 text_layer_5=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 295 -230 0 0 {name=MS l=0.3u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=11.4p as=12.9p pd=64.56u ps=75.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -50 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 50 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 535 -230 2 1 {name=MSP l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=6.08p as=8.48p pd=33.52u ps=50.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_wire.sym} -130 -290 0 0 {name=lbr sig_type=std_logic lab=br}
C {lab_pin.sym} 370 -233 0 1 {name=lMS_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 275 -230 0 0 {name=lMS_g sig_type=std_logic lab=rangeb}
C {lab_pin.sym} 515 -230 0 0 {name=lMSP_g sig_type=std_logic lab=range}
C {lab_pin.sym} -230 0 0 1 {name=lrangeb sig_type=std_logic lab=rangeb}
C {lab_pin.sym} -340 -110 0 1 {name=lMDP_s sig_type=std_logic lab=vdd}
C {iopin.sym} -520 -420 0 1 {name=p0 lab=vdd}
C {iopin.sym} -520 120 0 1 {name=p1 lab=vss}
C {ipin.sym} -520 -230 0 0 {name=p2 lab=in}
C {ipin.sym} 665 -170 0 1 {name=p3 lab=out}
C {ipin.sym} -520 0 0 0 {name=p4 lab=range}
