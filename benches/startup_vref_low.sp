* euryldo start-up with VREF held at 0 V: VIN ramps from 0 in 10 us, resistive load
.param iload=0
.include ../spice/euryldo.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin_l 0.2
lsup vin_l vin 1n
vref_src ref0 0 0
rref ref0 vref 10k

xdut vin 0 vref vout euryldo
rload vout 0 {1.4/max(iload, 1n)}
cload vout 0 100p

.save v(vout)
.control
tran 10n 40u
meas tran vmax max v(vout) from=0 to=40u
meas tran vend avg v(vout) from=35u to=40u
echo "vout_max_v = $&vmax"
echo "vout_end_v = $&vend"
.endc
.end
