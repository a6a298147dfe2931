* Onset and burst of a load-step droop.
* Inputs: dr_v (VOUT), dr_i (current delivered to the load and its capacitor),
* dr_level (VOUT before the step), dr_from and dr_to (start and end of the edge).
* Results: dr_t1ma_ns, from dr_from until dr_i first reaches 1 mA, and
* dr_burst_mv, the highest dr_v above dr_level between the droop's first
* minimum and dr_to. The first minimum is the first sample at which dr_v, already
* 10 mV under dr_level, stops falling. dr_found is 0 where either never happens,
* and the bench then prints neither result.
.control
let dr_never = 2*vecmax(time)
let dr_in = (time ge dr_from) * (time le dr_to)

let dr_on = vecmin(time + dr_never * (1 - (dr_i ge 1m) * dr_in))
let dr_t1ma_ns = 1e9 * (dr_on - dr_from)

let dr_slope = deriv(dr_v)
let dr_fall = vecmin(time + dr_never * (1 - (dr_v lt dr_level - 0.01) * dr_in))
let dr_min = vecmin(time + dr_never * (1 - (dr_slope gt 0) * (time gt dr_fall) * dr_in))
let dr_after = (time ge dr_min) * dr_in
let dr_burst_mv = 1000 * (vecmax(dr_v * dr_after + (dr_after - 1)) - dr_level)
let dr_found = (dr_on lt dr_never) * (dr_min lt dr_never)
.endc
