* damped ring with a known envelope: v = 1 + a exp(-t/tau) cos(w t) after 1 us
.param amp=0.2 tau=1u band=0.014
vband nb 0 {band}
bring v 0 v = {1} + (time > 1u ? {amp}*exp(-(time-1u)/{tau})*cos(2*3.14159265*5meg*(time-1u)) : 0)
rl v 0 1k
.control
tran 1n 20u 0 1n
let st_v = v(v)
let st_final = 1
let st_band = v(nb)[0]
let st_from = 1u
let st_to = 20u
.endc
.include @BENCHES@/settle.ctl
.control
echo "settle_us = $&st_us"
.endc
.end
