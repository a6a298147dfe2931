* two separate two-pole loops, measured one after the other
.param C1X=1.59u C1Y=1.59u
ex dx 0 bx 0 -100
r1x dx px 1k
c1x px 0 {C1X}
e2x qx 0 px 0 1
r2x qx ax 10k
vx bx ax dc 0 ac 0
ix 0 ax dc 0 ac 0
rlx bx 0 10k
clx bx 0 159p
ey dy 0 by 0 -100
r1y dy py 1k
c1y py 0 {C1Y}
e2y qy 0 py 0 1
r2y qy ay 10k
vy by ay dc 0 ac 0
iy 0 ay dc 0 ac 0
rly by 0 10k
cly by 0 159p
.control
alter vx acmag=1
ac dec 50 1 100meg
alter vx acmag=0
alter ix acmag=1
ac dec 50 1 100meg
alter ix acmag=0
alter vy acmag=1
ac dec 50 1 100meg
alter vy acmag=0
alter iy acmag=1
ac dec 50 1 100meg
let lg_worst = 1000
let lg_v = ac1.v(ax)
let lg_i = ac2.i(vx)
.endc
.include @BENCHES@/loopgain.ctl
.control
let first = lg_pm
let lg_v = ac3.v(ay)
let lg_i = ac4.i(vy)
.endc
.include @BENCHES@/loopgain.ctl
.control
echo "first_deg = $&first"
echo "second_deg = $&lg_pm"
echo "worst_deg = $&lg_worst"
.endc
.end
