* euryldo supply current with no load
.param iload=0
.include ../spice/euryldo.spice

vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vin_l 0.2
lsup vin_l vin 1n
vref_src ref0 0 0.6
rref ref0 vref 10k

xdut vin 0 vref vout euryldo
iload vout 0 {iload}
cload vout 0 100p

.save v(vout) i(vsup)
.control
tran 20n 40u
meas tran isup avg i(vsup) from=35u to=40u
let iq = -1e6*isup
echo "iq_ua = $&iq"
.endc
.end
