* euryldo light load step: 0 to iload in 500 ns, then held for 60 us
.param iload=0.0005
.include ../spice/euryldo.spice

vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vin_l 0.2
lsup vin_l vin 1n
vref_src ref0 0 0.6
rref ref0 vref 10k

xdut vin 0 vref vout euryldo
cload vout 0 100p
iload vout 0 pwl(0 0 20u 0 20.5u {iload} 80u {iload})

.save v(vout)
.control
* 2 ns steps, because a relaxation cycle here runs near 6 MHz and its peaks
* are read from the samples
tran 2n 80u 0 2n
meas tran vhi max v(vout) from=75u to=80u
meas tran vlo min v(vout) from=75u to=80u
meas tran vend avg v(vout) from=75u to=80u
meas tran vdip min v(vout) from=20u to=30u
let err = 1000*max(abs(vhi - 1.4), abs(vlo - 1.4))
let swing = 1000*(vhi - vlo)
let dip = 1000*(1.4 - vdip)
echo "light_err_mv = $&err"
echo "light_swing_mv = $&swing"
echo "light_vout_v = $&vend"
echo "light_dip_mv = $&dip"
.endc
.end
