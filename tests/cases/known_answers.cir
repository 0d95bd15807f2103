* known-answer deck for the measurement scripts
.option num_threads=1
Vlight light 0 dc 3 ac 1 sin(3 3 4meg)
Gpd 0 out light 0 1u
Rf out 0 25k
Cf out 0 79.577f
Bnl nl 0 V = 0.9 + 0.025*(v(light)-3) + 0.00016667*(v(light)-3)*(v(light)-3)
Vref ref 0 dc 0.9
Bdark dark 0 V = 0.907 - 0.003*exp(-time/100n)
.control
option num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
wrdata ac.txt v(out)
tran 0.5n 2.6u 0 0.5n
let i_light = v(light)*1u
let vout = v(nl)
wrdata tone.txt vout i_light
wrdata dark.txt v(dark) v(ref)
.endc
.end
