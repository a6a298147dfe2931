* euryldo output in one mismatch sample: 1 us ramp, then steady state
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
vload_value il 0 {iload}

.save v(vout) i(vsup) v(il)
.control
* 2 ns steps. With the full load from the start, one sample (ss_cold, seed 23)
* starts through a 50 MHz ring of the rising half, and at 5 ns steps or more
* ngspice took another path there and read 1.04 V at 20 us, against
* 1.407 V at any step of 2 ns or less.
tran 20n 21u 0 2n
meas tran vout_v avg v(vout) from=19u to=21u
meas tran isup avg i(vsup) from=19u to=21u
let ground = 1e6*(-isup - v(il)[0])
echo "ground_ua = $&ground"
.endc
.end
