* feedback_segments.spice  Segmented resistors as extraction writes them
* The 25 kOhm chain has four segments and no capacitor across it; the low
* branch has one segment and its capacitor. Two dummies sit on vss.
.subckt feedback vdd vss in out range
X0 in n1 vss rppd l=12.7u w=0.5u
X1 n2 n1 vss rppd l=12.7u w=0.5u
X2 n2 n3 vss rppd l=12.7u w=0.5u
X3 out n3 vss rppd l=12.7u w=0.5u
X4 vss vss vss rppd l=12.7u w=0.5u
X5 vss vss vss rppd l=12.7u w=0.5u
X6 in br vss rppd l=11.8u w=1u
X7 br in cap_cmim l=9.5u w=9.5u
X8 br rangeb out vss sg13_lv_nmos w=5u l=0.3u
C0 n1 vss 0.4f
C1 in out 0.1f
Rfloat0 n9 0 1e15
.ends feedback
