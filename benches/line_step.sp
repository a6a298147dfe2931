* euryldo line step: VIN from 1.7 to 1.95 V and back, 500 ns edges, at iload
.param iload=0.02
.include ../spice/euryldo.spice

* up to the corner's supply, down slowly to 1.7 V, then the steps at 30 and 45 us
vsup sup 0 pwl(0 0 1u {vdd} 10u {vdd} 20u 1.7 30u 1.7 30.5u 1.95 45u 1.95 45.5u 1.7 60u 1.7)
rsup sup vin_l 0.2
lsup vin_l vin 1n
vref_src ref0 0 0.6
rref ref0 vref 10k

xdut vin 0 vref vout euryldo
cload vout 0 100p
iload vout 0 {iload}

.save v(vout)
.control
tran 2n 60u 0 5n
meas tran vlow avg v(vout) from=28u to=30u
meas tran vhigh avg v(vout) from=43u to=45u
meas tran uptop max v(vout) from=30u to=45u
meas tran upbot min v(vout) from=30u to=45u
meas tran downtop max v(vout) from=45u to=60u
meas tran downbot min v(vout) from=45u to=60u
let up = 1000*max(uptop - vlow, vlow - upbot)
let down = 1000*max(downtop - vhigh, vhigh - downbot)
let dev = max(up, down)
echo "up_dev_mv = $&up"
echo "down_dev_mv = $&down"
echo "line_dev_mv = $&dev"
.endc
.end
