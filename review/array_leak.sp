* pass array off (gate at VIN) with 0.55 V across it
.include ../spice/euryldo.spice
vsup vin 0 {vdd}
vout vout 0 1.4
vsense sense 0 1.4
xpass vin vin vout sense euryldo_pass
.control
op
let leak = 1e6*i(vout)
echo "array_leak_ua = $&leak"
.endc
.end
