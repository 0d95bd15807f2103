* =============================================================================
* photodiode.spice  Bench model of the 650 nm photodiode
* =============================================================================
* Drift pole after "Fast optoelectronic ICs for visible light in CMOS
* technology", section 3.6 (p-diffusion/n-well diode), diffusion pole after
* its measured first pole in section 3.6 and the model of section 3.3.2.
* Node light takes 1 V for 1 uA of photocurrent. The photocurrent passes
* vph, so i(v.XPD.vph) reads it.

.subckt photodiode k a light diffusion=0.3

* forward current of about 500 um2 of p+/n-well junction; its charge is in cj
.model pd_forward d(is=5e-15 n=1.05 cjo=0)

* junction, dark current, shunt
cj      k a      0.5p
dfwd    a k      pd_forward
id      k a      100p
rshunt  k a      10g

* drift path, 2 GHz
rdrift  light nd 1k
cdrift  nd 0     {1/(2*3.14159265*2e9*1e3)}
gdrift  k pc nd 0 {(1-diffusion)*1u}

* diffusion path, 5 MHz
rdiff   light nf 1k
cdiff   nf 0     {1/(2*3.14159265*5e6*1e3)}
gdiff   k pc nf 0 {diffusion*1u}

* photocurrent sense
vph     pc a     0

* wire loads
cwk     k 0      20f
cwa     a 0      20f

.ends photodiode
