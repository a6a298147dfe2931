* euryldo function: supply ramp, then load plateaus of 0, 1, 10 and 20 mA
.include ../spice/euryldo.spice

vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vin_l 0.2
lsup vin_l vin 1n
vref_src ref0 0 0.6
rref ref0 vref 10k

xdut vin 0 vref vout euryldo
cload vout 0 100p
iload vout 0 pwl(0 0 20u 0 20.5u 1m 40u 1m 40.5u 10m 60u 10m 60.5u 20m 80u 20m)

.control
tran 20n 80u
meas tran v0 avg v(vout) from=16u to=20u
meas tran v1 avg v(vout) from=36u to=40u
meas tran v10 avg v(vout) from=56u to=60u
meas tran v20 avg v(vout) from=76u to=80u
let err = 1000*max(max(abs(v0-1.4), abs(v1-1.4)), max(abs(v10-1.4), abs(v20-1.4)))
echo "vout_0ma_v = $&v0"
echo "vout_20ma_v = $&v20"
echo "vout_err_mv = $&err"
.endc
.end
