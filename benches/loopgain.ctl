* Loop gain from a double injection at one node (Middlebrook, Tian).
* lg_v: node voltage with 1 V injected in series, lg_i: current in the
* series source with 1 A injected into the node. Gives lg_ugf and lg_pm,
* and lowers lg_worst (set it high before the first call) to the worst margin.
.control
let lg_tv = -lg_v/(lg_v + 1)
let lg_ti = -(1 + lg_i)/lg_i
let lg_t = (lg_tv*lg_ti - 1)/(lg_tv + lg_ti + 2)
let lg_db = db(lg_t)
let lg_ph = 180/pi*cph(lg_t)
* a loop that is positive at DC starts at -180 degrees, so it shows no margin
let lg_ph = lg_ph - 360*floor((lg_ph[0] + 270)/360)
meas ac lg_ugf when lg_db=0 fall=1
meas ac lg_phase find lg_ph at=lg_ugf
let lg_pm = 180 + lg_phase
let lg_worst = min(lg_worst, lg_pm)
.endc
