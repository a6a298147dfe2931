* euryldo small load step: iload to iload + 0.2 mA and back, 10 ns edges
.param iload=0.001
.include ../spice/euryldo.spice

vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vin_l 0.2
lsup vin_l vin 1n
vref_src ref0 0 0.6
rref ref0 vref 10k

xdut vin 0 vref vout euryldo
cload vout 0 100p
iload vout 0 pwl(0 {iload} 20u {iload} 20.01u {iload+0.2m} 25u {iload+0.2m} 25.01u {iload} 30u {iload})

.save v(vout)
.control
* 0.5 ns steps, because the peaks are read from the samples and the ring at
* 20 mA is near 35 MHz
tran 0.5n 30u 0 0.5n
let rg_v = v(vout)
compose rg_from values 20u 25u
compose rg_to values 25u 30u
.endc
.include ring.ctl
.control
let ring_up = rg_step_pct[0]
let ring_down = rg_step_pct[1]
echo "ring_up_pct = $&ring_up"
echo "ring_down_pct = $&ring_down"
echo "ring_pct = $&rg_pct"
.endc
.end
