* euryldo load step: 0 to iload in 500 ns, released 10 us later
.param iload=0.02
.include ../spice/euryldo.spice

vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vin_l 0.2
lsup vin_l vin 1n
vref_src ref0 0 0.6
rref ref0 vref 10k

xdut vin 0 vref vout euryldo

* meters on the load and its capacitor: their sum is what the array delivers
vmeter_c vout nc 0
cload nc 0 100p
vmeter_l vout nl 0
iload nl 0 pwl(0 0 20u 0 20.5u {iload} 30u {iload} 30.5u 0)

.save v(vout) i(vmeter_c) i(vmeter_l)
.control
tran 1n 45u 0 2n
meas tran vpre avg v(vout) from=18u to=20u
meas tran vmin min v(vout) from=20u to=30u
meas tran vload avg v(vout) from=29u to=30u
meas tran vmax max v(vout) from=30u to=45u
let undershoot = 1000*(vpre - vmin)
let overshoot = 1000*(vmax - vpre)

let dr_v = v(vout)
let dr_i = i(vmeter_c) + i(vmeter_l)
let dr_level = vpre
let dr_from = 20u
let dr_to = 20.5u
.endc
.include droop.ctl
.control
let st_v = v(vout)
let st_final = vload
let st_band = 0.014
let st_from = 20u
let st_to = 30u
.endc
.include settle.ctl
.control
let settle = st_us
let st_final = vpre
let st_from = 30u
let st_to = 45u
.endc
.include settle.ctl
.control
echo "undershoot_mv = $&undershoot"
echo "settle_us = $&settle"
echo "overshoot_mv = $&overshoot"
echo "release_settle_us = $&st_us"
if dr_found
  echo "t_1ma_ns = $&dr_t1ma_ns"
  echo "burst_mv = $&dr_burst_mv"
else
  echo "no burst figure: VOUT never fell 10 mV, or the load never reached 1 mA"
end
.endc
.end
