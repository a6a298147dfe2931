* droop with a known onset and two bumps after its first minimum
.param first=30m second=10m dip=1.25 low=1.2 final=1.395
* a 4 mV wiggle on the way down, inside the 10 mV that marks the fall
vv v 0 pwl(0 1.4 1u 1.4 1.004u 1.396 1.006u 1.398 1.03u {dip}
+ 1.06u {1.4+first} 1.1u {low} 1.15u {1.4+second} 1.3u {final} 2u {final})
* 2 mA at 1.04 us, so 1 mA 20 ns after the edge starts
vi i 0 pwl(0 0 1u 0 1.04u 2m 1.5u 20m 2u 20m)
rv v 0 1k
ri i 0 1k
.control
tran 0.1n 2u 0 0.1n
let dr_v = v(v)
let dr_i = v(i)
let dr_level = 1.4
let dr_from = 1u
let dr_to = 1.5u
.endc
.include @BENCHES@/droop.ctl
.control
if dr_found
  echo "t_1ma_ns = $&dr_t1ma_ns"
  echo "burst_mv = $&dr_burst_mv"
end
.endc
.end
