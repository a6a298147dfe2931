* euryldo follower alone on the pass array: 20 mV step at its input, gate-node resistance
.param iload=0 zload=1m
.include ../spice/euryldo.spice

vsup sup 0 dc {vdd}
rsup sup vin_l 0.2
lsup vin_l vin 1n

xbias vin 0 nbias pbias euryldo_bias
xbuf vin 0 in gate nbias pbias euryldo_buf
xpass vin gate vout tail euryldo_pass
vout vout 0 1.4
vtail tail 0 1.1

* servo: sets the input level so the array carries iload plus the 16 uA of
* bleed and divider; its 1 s filter holds that level through the step
bservo nservo 0 v = min(max(0.9 + 1e5*(i(vout) - {iload} - 16u), 0), {vdd})
rservo nservo nhold 1meg
chold nhold 0 1u
vstep in nhold pwl(0 0 1u 0 1.001u 20m)

* second follower for the gate-node impedance, biased for zload
xbuf_z vin 0 in_z gate_z nbias pbias euryldo_buf
xpass_z vin gate_z vout_z tail_z euryldo_pass
vout_z vout_z 0 1.4
vtail_z tail_z 0 1.1
bservo_z nservo_z 0 v = min(max(0.9 + 1e6*(i(vout_z) - {zload} - 16u), 0), {vdd})
rservo_z nservo_z in_z 1meg
chold_z in_z 0 1
iinj 0 gate_z dc 0 ac 1

.save v(gate) v(gate_z)
.control
tran 0.5n 3u
meas tran vinit avg v(gate) from=0.8u to=1u
meas tran vpeak max v(gate) from=1u to=3u
meas tran vfinal avg v(gate) from=2.5u to=3u
let overshoot = 100*(vpeak - vfinal)/(vfinal - vinit)
let overshoot = overshoot * (overshoot gt 0)
echo "overshoot_pct = $&overshoot"

* gate-node resistance: the impedance's magnitude at 100 kHz, well below the gate pole
foreach zl 1m 20m
  alterparam zload = $zl
  reset
  op
  ac dec 20 10k 10meg
  let zmag = mag(v(gate_z))
  meas ac zgate find zmag at=100k
  if $zl eq 1m
    echo "gate_r_1ma_ohm = $&zgate"
  else
    echo "gate_r_20ma_ohm = $&zgate"
  end
end
.endc
.end
