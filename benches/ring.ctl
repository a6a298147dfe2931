* Ringing after steps, as the opposite peak in percent of the first one.
* The first peak is taken from the level before the step and the opposite one
* from the final level. Both levels are the samples at the ends of the step's
* window, so the waveform must have settled there.
* Inputs: rg_v (the waveform), rg_from and rg_to (start of each edge and end
* of its window, one entry a step).
* Results: rg_step_pct (one entry a step, 0 where the waveform never crosses
* back over its final level) and rg_pct, the largest.
.control
* zero times the waveform, so a missing waveform leaves no result
let rg_step_pct = 0*rg_from + 0*rg_v[0]
let rg_never = 2*vecmax(time)
let rg_k = 0
while rg_k lt length(rg_from)
  let rg_in = (time ge rg_from[rg_k]) * (time le rg_to[rg_k])
  let rg_before = mean(rg_v * (time eq vecmax(time * (time le rg_from[rg_k])))) * length(time)
  let rg_final = mean(rg_v * (time eq vecmax(time * (time le rg_to[rg_k])))) * length(time)

  * direction of the first excursion, taken where it passes half its height
  let rg_dev = (rg_v - rg_before) * rg_in
  let rg_on = vecmin(time + rg_never * (abs(rg_dev) lt vecmax(abs(rg_dev))/2))
  let rg_sample = mean(rg_dev * (time eq rg_on)) * length(time)
  let rg_dir = rg_sample / abs(rg_sample)

  * past the final level, back across it, and across again
  let rg_past = rg_dir * (rg_v - rg_final)
  let rg_out = vecmin(time + rg_never * (1 - (rg_past gt 0) * (time ge rg_on) * rg_in))
  let rg_back = vecmin(time + rg_never * (1 - (rg_past le 0) * (time gt rg_out) * rg_in))
  let rg_again = vecmin(time + rg_never * (1 - (rg_past gt 0) * (time gt rg_back) * rg_in))

  let rg_first = vecmax(rg_dir * rg_dev * (time le rg_back))
  let rg_second = vecmax(abs(rg_past) * (rg_past lt 0) * (time ge rg_back) * (time le rg_again) * rg_in)
  let rg_step_pct[rg_k] = 100 * rg_second / rg_first
  let rg_k = rg_k + 1
end
let rg_pct = vecmax(rg_step_pct)
.endc
