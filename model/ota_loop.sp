ota in the dac's closed loop, input offset and dc gain over the output swing

* vcm_level, rf and rth come from the ladder legs run at the same corner
* target is the output that an ideal amplifier would give

* supplies
vsupply vdd 0 {vdd}

* legs as their thevenin equivalent, set for the target output
vcommon vcm 0 {vcm_level}
vthevenin thevenin 0 {vcm_level - (target - vcm_level) * rth / rf}
rthevenin thevenin s {rth}
rfeedback s out {rf}

* amplifier
xota vcm s out out ibias pd_n vdd 0 ota
xbias ibias 0 pd_n vdd 0 bias

.param target=0.9
.options reltol=1e-7 vntol=1e-10

.control
set num_threads=1
save v(out) v(s) v(vcm)

let targets = vector(5)
let out_v = vector(5)
let input_v = vector(5)
let k = 0
foreach level 0.4 0.65 0.9 1.15 1.4
  alterparam target = $level
  reset
  op
  let targets[k] = $level
  let out_v[k] = v(out)
  let input_v[k] = v(s) - v(vcm)
  destroy
  let k = k + 1
end

setplot new
let point = vector(5)
let target = const.targets
let out = const.out_v
let input = const.input_v
setscale point
set wr_vecnames
set wr_singlescale
option numdgt=12
wrdata ota_loop.txt target out input
.endc

.end
