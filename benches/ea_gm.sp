* euryldo error amplifier alone: Gm from FB to OUT at the tail current of a 20 mA load
.param ibias=0.48u isense=18.7u

vsup vin 0 dc {vdd}

* bias diodes as in the bias cell, at its current
xpbias pbias pbias vin vin sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1
ipbias pbias 0 {ibias}
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
inbias vin nbias {ibias}

* share of the load that the pass array's sense device adds to the tail,
* taken from the whole regulator at 20 mA
isense vin tail {isense}

vref_src ref0 0 0.6
rref ref0 ref 10k
vfb fb 0 dc 0.6 ac 1
vout out 0 dc 0.7
vcc cc 0 1.4

xdut vin 0 ref fb out cc tail nbias pbias euryldo_ea

.control
op
let vtail = v(tail)
let vpbias = v(pbias)
let vsupply = v(vin)
* the tail sources and the pair must both be in saturation
let opok = (vtail gt 0.7) & (vtail lt vsupply - 0.2) & (vpbias lt vsupply - 0.5)

* the same Gm from two operating points 2 mV apart
alter vfb dc=0.601
op
let iplus = i(vout)
alter vfb dc=0.599
op
let iminus = i(vout)
alter vfb dc=0.6

ac lin 1 1k 1k
let gm = 1e6*real(i(vout))
let gm_dc = 1e6*(op2.iplus - op3.iminus)/2e-3
let agree = abs(gm - gm_dc) lt 0.1*abs(gm_dc)
let okflag = op1.opok & agree
if okflag
  echo "gm_us = $&gm"
else
  echo "no Gm: tail $&op1.vtail V, pbias $&op1.vpbias V, Gm $&gm uS at 1 kHz and $&gm_dc uS at DC"
end
.endc
.end
