* Settling time: how long after st_from the waveform st_v last leaves
* st_final +/- st_band, up to st_to. Result st_us, never negative.
.control
let st_outside = (abs(st_v - st_final) gt st_band) * (time ge st_from) * (time le st_to)
let st_last = vecmax(st_outside * time)
let st_us = 1e6 * (st_last - st_from)
let st_us = st_us * (st_us gt 0)
.endc
