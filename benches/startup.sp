* euryldo start-up: VIN and VREF ramp together from 0 in 10 us, resistive load
.param iload=0
.include ../spice/euryldo.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin_l 0.2
lsup vin_l vin 1n
vref_src ref0 0 pwl(0 0 10u 0.6)
rref ref0 vref 10k

xdut vin 0 vref vout euryldo
rload vout 0 {1.4/max(iload, 1n)}
cload vout 0 100p

.save v(vout)
.control
tran 10n 60u
let st_v = v(vout)
let st_final = 1.4
let st_band = 0.042
let st_from = 0
let st_to = 60u
.endc
.include settle.ctl
.control
echo "t_reg_us = $&st_us"
.endc
.end
