* euryldo follower alone, loading the pass array, 20 mV step at its input
.param iload=0
.include ../spice/euryldo.spice

vsup sup 0 dc {vdd}
rsup sup vin_l 0.2
lsup vin_l vin 1n

xbias vin 0 nbias pbias euryldo_bias
xbuf vin 0 in gate senseb nbias pbias euryldo_buf
xpass vin gate vout tail senseb euryldo_pass
vout vout 0 1.4
vtail tail 0 1.1

* servo: sets the input level so the array carries iload plus the 16 uA of
* bleed and divider; its 1 s filter holds that level through the step
bservo nservo 0 v = min(max(0.9 + 1e5*(i(vout) - {iload} - 16u), 0), {vdd})
rservo nservo nhold 1meg
chold nhold 0 1u
vstep in nhold pwl(0 0 1u 0 1.001u 20m)

.save v(gate)
.control
tran 0.5n 3u
meas tran vinit avg v(gate) from=0.8u to=1u
meas tran vpeak max v(gate) from=1u to=3u
meas tran vfinal avg v(gate) from=2.5u to=3u
let overshoot = 100*(vpeak - vfinal)/(vfinal - vinit)
let overshoot = overshoot * (overshoot gt 0)
echo "overshoot_pct = $&overshoot"
.endc
.end
