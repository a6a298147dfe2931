* damped rings after a step down and a step up, each past a shift of the final level
.param shift=10m aup=50m tup=0.4u adn=50m tdn=0.2u
bring v 0 v = 1 + (time > 2u ? -{shift} - {aup}*exp(-(time-2u)/{tup})*sin(2*pi*5meg*(time-2u)) : 0)
+ + (time > 8u ? {shift} + {adn}*exp(-(time-8u)/{tdn})*sin(2*pi*5meg*(time-8u)) : 0)
rl v 0 1k
.control
tran 1n 14u 0 1n
let rg_v = v(v)
compose rg_from values 2u 8u
compose rg_to values 8u 14u
.endc
.include @BENCHES@/ring.ctl
.control
let up = rg_step_pct[0]
let down = rg_step_pct[1]
echo "ring_up_pct = $&up"
echo "ring_down_pct = $&down"
echo "ring_pct = $&rg_pct"
.endc
.end
