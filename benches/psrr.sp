* euryldo supply rejection at iload
.param iload=0.02
.include ../spice/euryldo.spice

vsup sup 0 dc {vdd} ac 1
rsup sup vin_l 0.2
lsup vin_l vin 1n
vref_src ref0 0 0.6
rref ref0 vref 10k

xdut vin 0 vref vout euryldo
iload vout 0 {iload}
cload vout 0 100p

.nodeset v(vout)=1.4 v(xdut.gate)={vdd-0.6}
.control
op
let vop = v(vout)
let opok = abs(vop - 1.4) lt 0.06
ac dec 20 100 100meg
let rej = -db(v(vout)/v(sup))
meas ac psrr10k find rej at=10k
meas ac psrr1m find rej at=1meg
let vop = op1.vop
let okflag = op1.opok
echo "op_vout_v = $&vop"
if okflag
  echo "psrr_10k_db = $&psrr10k"
  echo "psrr_1m_db = $&psrr1m"
end
.endc
.end
