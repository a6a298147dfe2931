* euryldo FDA alone: output slopes on VOUT, outputs loaded by the follower, the array and C_c
.param iload=0
.include ../spice/euryldo.spice

vsup sup 0 dc {vdd}
rsup sup vin_l 0.2
lsup vin_l vin 1n

xbias vin 0 nbias pbias euryldo_bias
xfda vin 0 vout_f gate_f out_f nbias pbias euryldo_fda
vgate gate_f gate 0
vout_meter out_f out 0
vvout_meter vout vout_f 0

* one sink unit of the FDA, fed 0.5 uA: the level at which the sinks begin to conduct
ionset vin onset 0.5u
xonset onset onset 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18

* the gate side: follower and array at the 0 mA bias, held by a slow servo
xbuf vin 0 in gate nbias pbias euryldo_buf
xpass vin gate vout tail euryldo_pass
vtail tail 0 1.1
bservo nservo 0 v = min(max(0.9 + 1e5*(-i(vsense) - 16u), 0), {vdd})
rservo nservo in 1meg
chold in 0 1u

* the amplifier side: C_c to VOUT and a 10 Mohm hold at the follower's input level
xcc out vout sky130_fd_pr__cap_mim_m3_1 w=76 l=76 mf=1
rhold out in 10meg

* VOUT: a 4 V/us droop of 200 mV at 20 us, a slow return, then from 40 us a
* droop whose slope grows by 20 V/us each microsecond, up to 100 mV
vramp vr 0 pwl(0 1.4 20u 1.4 20.05u 1.2 30u 1.4)
bcurve vc 0 v = v(vr) - (time > 40u ? min(1e13*(time - 40u)^2, 0.1) : 0)
rsrc vc vsense 1
vsense vsense vout 0

.save i(vgate) i(vout_meter) i(vvout_meter) i(vsense) v(vout) v(xfda.n1) v(onset)
.control
tran 0.5n 41u 0 0.5n
let sink = -1e6*i(vgate)
let source_out = -1e6*i(vout_meter)
meas tran rest_gate avg sink from=15u to=19.9u
meas tran rest_out avg source_out from=15u to=19.9u
let rest = max(abs(rest_gate), abs(rest_out))
let sink_vout = 1e6*i(vvout_meter)
meas tran rest_vout avg sink_vout from=15u to=19.9u
meas tran n1_rest avg v(xfda.n1) from=15u to=19.9u
meas tran n1_onset avg v(onset) from=15u to=19.9u
let n1_margin = n1_onset - n1_rest
meas tran igate max sink from=20u to=20.1u
echo "rest_gate_ua = $&rest_gate"
echo "rest_out_ua = $&rest_out"
echo "rest_ua = $&rest"
echo "rest_vout_ua = $&rest_vout"
echo "n1_rest_v = $&n1_rest"
echo "n1_onset_v = $&n1_onset"
echo "n1_margin_v = $&n1_margin"
echo "igate_4vus_ua = $&igate"

* An FDA that never fires leaves no crossing, and a failed measure keeps the
* value it had, so each starts below the window it searches.
let t50 = 0
meas tran t50 when sink=50 rise=1 from=20u to=20.1u
if t50 gt 20u
  let delay = 1e9*(t50 - 20u)
  echo "delay_50ua_ns = $&delay"
else
  echo "no delay: the gate current never reached 50 uA"
end
let tthr = 0
meas tran tthr when sink=1 rise=1 from=40u to=41u
if tthr gt 40u
  let threshold = 20*1e6*(tthr - 40u)
  echo "threshold_vus = $&threshold"
else
  echo "no threshold: the gate current never reached 1 uA"
end
.endc
.end
