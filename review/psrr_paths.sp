* euryldo supply paths at 10 kHz: each block on its own supply pin, ripple on one at a time
.param iload=0.02
.include ../spice/euryldo.spice

* euryldo_core with one supply pin a block (the divider has none); keep its
* wiring and wire loads in step with spice/euryldo.spice
.subckt euryldo_split VINB VINE VINU VINF VINP VSS VREF VOUT
xbias VINB VSS NBIAS PBIAS euryldo_bias
xea VINE VSS VREF FB OUT VOUT TAIL NBIAS PBIAS euryldo_ea
xbuf VINU VSS OUT GATE NBIAS PBIAS euryldo_buf
xfda VINF VSS VOUT GATE OUT NBIAS PBIAS euryldo_fda
xpass VINP GATE VOUT TAIL euryldo_pass
xdiv VOUT FB VSS NBIAS euryldo_div
CwOUT OUT VSS 50f
CwGATE GATE VSS 150f
.ends euryldo_split

vsup sup 0 dc {vdd}
rsup sup vin_l 0.2
lsup vin_l vin 1n
* Each pin sits behind a 0 V source from VIN, so an AC magnitude of -1 puts
* +1 V of ripple on that pin alone.
vbias vin vinb dc 0 ac 0
vea vin vine dc 0 ac 0
vbuf vin vinu dc 0 ac 0
vfda vin vinf dc 0 ac 0
vpass vin vinp dc 0 ac 0
vref_src ref0 0 0.6
rref ref0 vref 10k

xdut vinb vine vinu vinf vinp 0 vref vout euryldo_split
iload vout 0 {iload}
cload vout 0 100p

.nodeset v(vout)=1.4 v(xdut.gate)={vdd-0.6}
.control
op
let vop = v(vout)
let opok = abs(vop - 1.4) lt 0.06
echo "op_vout_v = $&vop"

* one source at a time, then all five together as on chip
alter vpass acmag=-1
ac lin 1 10k 10k
alter vpass acmag=0
alter vea acmag=-1
ac lin 1 10k 10k
alter vea acmag=0
alter vbuf acmag=-1
ac lin 1 10k 10k
alter vbuf acmag=0
alter vbias acmag=-1
ac lin 1 10k 10k
alter vbias acmag=0
alter vfda acmag=-1
ac lin 1 10k 10k
alter vfda acmag=0
alter vsup acmag=1
ac lin 1 10k 10k

let pass = ac1.v(vout)
let ea = ac2.v(vout)
let buf = ac3.v(vout)
let bias = ac4.v(vout)
let fda = ac5.v(vout)
let whole = ac6.v(vout)
let okflag = op1.opok
if okflag
  foreach path pass ea buf bias fda whole
    let re = real($path)
    let im = imag($path)
    let rej = -db($path)
    echo "{$path}_re = $&re"
    echo "{$path}_im = $&im"
    echo "{$path}_db = $&rej"
  end
end
.endc
.end
