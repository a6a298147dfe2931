* first-order settling after a step down and a step up, no overshoot
bstep v 0 v = 1 - (time > 2u ? 10m*(1 - exp(-(time-2u)/0.3u)) : 0)
+ + (time > 8u ? 10m*(1 - exp(-(time-8u)/0.3u)) : 0)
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
