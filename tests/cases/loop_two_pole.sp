* two-pole loop with a known gain, broken at node a
* T(s) = A / (1 + s R1 C1) * ZL / (R2 + ZL), ZL = RL || CL
.param A=100 R1=1k C1=1.59u R2=10k RL=10k CL=159p
e1 d 0 b 0 {-A}
r1 d p 1k
c1 p 0 {C1}
e2 q 0 p 0 1
r2 q a {R2}
vinj b a dc 0 ac 0
iinj 0 a dc 0 ac 0
rl b 0 {RL}
cl b 0 {CL}
.control
alter vinj acmag=1
ac dec 50 1 100meg
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 1 100meg
let lg_worst = 1000
let lg_v = ac1.v(a)
let lg_i = ac2.i(vinj)
.endc
.include @BENCHES@/loopgain.ctl
.control
echo "pm_deg = $&lg_pm"
echo "ugf_hz = $&lg_ugf"
.endc
.end
