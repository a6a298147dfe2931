* euryldo top cell: capacitor-less LDO, 1.4 V from 1.7 to 1.95 V, 0 to 20 mA
* Leaf cells are the xschem netlists of xschem/euryldo_*.sch.

* The core brings FB and GATE out on both sides, so the stability bench can
* break the loop there; euryldo joins them. The FDA works on the buffer's side
* of the gate.
.subckt euryldo_core VIN VSS VREF VOUT FB_DIV FB_AMP GATE_BUF GATE_ARRAY
xbias VIN VSS NBIAS PBIAS euryldo_bias
xea VIN VSS VREF FB_AMP OUT VOUT TAIL NBIAS PBIAS euryldo_ea
xbuf VIN VSS OUT GATE_BUF NBIAS PBIAS euryldo_buf
xfda VIN VSS VOUT GATE_BUF OUT NBIAS PBIAS euryldo_fda
xpass VIN GATE_ARRAY VOUT TAIL euryldo_pass
xdiv VOUT FB_DIV VSS NBIAS euryldo_div
* Wires between blocks, which no drawn block's extraction holds: estimated.
* OUT runs from the amplifier to the buffer's input and the FDA, about 60 um.
CwOUT OUT VSS 50f
* GATE runs from the buffer and the FDA to the pass array's gate bus, about
* 150 um of wide metal beside the array.
CwGATE GATE_BUF VSS 150f
.ends euryldo_core

.subckt euryldo VIN VSS VREF VOUT
xcore VIN VSS VREF VOUT FB FB GATE GATE euryldo_core
.ends euryldo
