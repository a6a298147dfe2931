* euryldo loop gain by double injection at FB and at the pass gate
.param iload=0
.include ../spice/euryldo.spice

vsup sup 0 dc {vdd}
rsup sup vin_l 0.2
lsup vin_l vin 1n
vref_src ref0 0 0.6
rref ref0 vref 10k

* series source: + on the side the signal enters, - on the side that drives it
xdut vin 0 vref vout fb_div fb_amp gate_buf gate_array euryldo_core
vfb fb_amp fb_div dc 0 ac 0
ifb 0 fb_div dc 0 ac 0
vgt gate_array gate_buf dc 0 ac 0
igt 0 gate_buf dc 0 ac 0
iload vout 0 {iload}
cload vout 0 100p

.nodeset v(vout)=1.4 v(fb_div)=0.6 v(fb_amp)=0.6 v(gate_buf)={vdd-0.6} v(gate_array)={vdd-0.6}
.control
op
let vop = v(vout)
let opok = abs(vop - 1.4) lt 0.06
alter vfb acmag=1
ac dec 20 10 1g
alter vfb acmag=0
alter ifb acmag=1
ac dec 20 10 1g
alter ifb acmag=0
alter vgt acmag=1
ac dec 20 10 1g
alter vgt acmag=0
alter igt acmag=1
ac dec 20 10 1g
let lg_worst = 1000
let lg_v = ac1.v(fb_div)
let lg_i = ac2.i(vfb)
.endc
.include loopgain.ctl
.control
let pm_fb = lg_pm
let ugf_fb = lg_ugf
let lg_v = ac3.v(gate_buf)
let lg_i = ac4.i(vgt)
.endc
.include loopgain.ctl
.control
let vop = op1.vop
let okflag = op1.opok
echo "op_vout_v = $&vop"
* an operating point off regulation makes the margin meaningless: print none
if okflag
  echo "pm_fb_deg = $&pm_fb"
  echo "pm_gate_deg = $&lg_pm"
  echo "ugf_hz = $&ugf_fb"
  echo "ugf_gate_hz = $&lg_ugf"
  echo "pm_deg = $&lg_worst"
end
.endc
.end
