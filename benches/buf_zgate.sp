* euryldo follower alone: gate-node resistance with the pass array at 1 mA
.param iarray=1.016m
.csparam iarray={iarray}

vsup vin 0 dc {vdd}

* bias diodes as in the bias cell, each at its typical 0.5 uA
* The bias cell gives 0.41 uA at ss_cold and 0.58 uA at ff_hot, and the gate
* resistance follows it, so ss_cold reads lower here than in the whole circuit.
inbias vin nbias dc 0.5u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2
ipbias pbias 0 dc 0.5u
xpbias pbias pbias vin vin sky130_fd_pr__pfet_01v8 W=2 L=4

xdut vin 0 in gate nbias pbias euryldo_buf

* pass array gate as the load, its drain held at 1.4 V
xarray vout gate vin vin sky130_fd_pr__pfet_01v8 W=10 L=0.18 m=600
vout vout 0 1.4

* servo on the input for 1 mA in the array plus the 16 uA of bleed and divider
* (the 1 F hold is an AC ground at every frequency of the run)
bservo nservo 0 v = min(max(0.9 + 1e6*(i(vout) - {iarray}), 0), {vdd})
rservo nservo in 1meg
chold in 0 1

* test current into GATE
iinj 0 gate dc 0 ac 1

.control
op
let iop = i(vout)
* A servo at a rail leaves the array off its bias, so nothing is measured.
if abs(iop - iarray) lt 0.01*iarray
  ac dec 20 10k 1meg
  let zmag = mag(v(gate))
  meas ac gate_r_ohm find zmag at=100k
else
  echo "servo missed its target, array current $&iop A"
end
.endc
.end
