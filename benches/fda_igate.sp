* euryldo FDA alone: current pulled from the gate by a 4 V/us droop of VOUT

vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vin_l 0.2
lsup vin_l vin 1n

* bias diodes as in the bias cell, at the 0.5 uA it runs them at
ibn vin nbias 0.5u
xbn nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2
ibp pbias 0 0.5u
xbp pbias pbias vin vin sky130_fd_pr__pfet_01v8 w=2 l=4

xdut vin 0 vout gate out nbias pbias euryldo_fda

* gate of the array at 0 mA and the follower's input, at their typical levels
vgate gate 0 pwl(0 0 1u {vdd - 0.48})
vhold out 0 pwl(0 0 1u 1.2)

* VOUT from a source with 1 ohm, 100 pF of load, and a 200 mV droop in 50 ns
vdroop src 0 pwl(0 0 1u 1.4 20u 1.4 20.05u 1.2 30u 1.4)
rsrc src vout 1
cload vout 0 100p

.save i(vgate)
.control
tran 0.5n 20.5u 0 0.5n
let sink = -1e6*i(vgate)
meas tran igate max sink from=20u to=20.1u
echo "igate_ua = $&igate"
.endc
.end
