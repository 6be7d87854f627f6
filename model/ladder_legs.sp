ladder legs into s held at vcm, each line toggled alone from every line low and every line high

* supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10

* line stimulus
* every line sits at the level of vbase, except the one that vline indexes (t0 to t14 are 0 to 14,
* b0 to b5 are 15 to 20, and -1 toggles none)
vbase base 0 0
vline line 0 -1
bt0 t0_source 0 v = {vdd} * (abs(v(line) - 0) < 0.5 ? 1 - v(base) : v(base))
bt1 t1_source 0 v = {vdd} * (abs(v(line) - 1) < 0.5 ? 1 - v(base) : v(base))
bt2 t2_source 0 v = {vdd} * (abs(v(line) - 2) < 0.5 ? 1 - v(base) : v(base))
bt3 t3_source 0 v = {vdd} * (abs(v(line) - 3) < 0.5 ? 1 - v(base) : v(base))
bt4 t4_source 0 v = {vdd} * (abs(v(line) - 4) < 0.5 ? 1 - v(base) : v(base))
bt5 t5_source 0 v = {vdd} * (abs(v(line) - 5) < 0.5 ? 1 - v(base) : v(base))
bt6 t6_source 0 v = {vdd} * (abs(v(line) - 6) < 0.5 ? 1 - v(base) : v(base))
bt7 t7_source 0 v = {vdd} * (abs(v(line) - 7) < 0.5 ? 1 - v(base) : v(base))
bt8 t8_source 0 v = {vdd} * (abs(v(line) - 8) < 0.5 ? 1 - v(base) : v(base))
bt9 t9_source 0 v = {vdd} * (abs(v(line) - 9) < 0.5 ? 1 - v(base) : v(base))
bt10 t10_source 0 v = {vdd} * (abs(v(line) - 10) < 0.5 ? 1 - v(base) : v(base))
bt11 t11_source 0 v = {vdd} * (abs(v(line) - 11) < 0.5 ? 1 - v(base) : v(base))
bt12 t12_source 0 v = {vdd} * (abs(v(line) - 12) < 0.5 ? 1 - v(base) : v(base))
bt13 t13_source 0 v = {vdd} * (abs(v(line) - 13) < 0.5 ? 1 - v(base) : v(base))
bt14 t14_source 0 v = {vdd} * (abs(v(line) - 14) < 0.5 ? 1 - v(base) : v(base))
bb0 b0_source 0 v = {vdd} * (abs(v(line) - 15) < 0.5 ? 1 - v(base) : v(base))
bb1 b1_source 0 v = {vdd} * (abs(v(line) - 16) < 0.5 ? 1 - v(base) : v(base))
bb2 b2_source 0 v = {vdd} * (abs(v(line) - 17) < 0.5 ? 1 - v(base) : v(base))
bb3 b3_source 0 v = {vdd} * (abs(v(line) - 18) < 0.5 ? 1 - v(base) : v(base))
bb4 b4_source 0 v = {vdd} * (abs(v(line) - 19) < 0.5 ? 1 - v(base) : v(base))
bb5 b5_source 0 v = {vdd} * (abs(v(line) - 20) < 0.5 ? 1 - v(base) : v(base))

* register output impedance
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k
rt4 t4_source t4 1k
rt5 t5_source t5 1k
rt6 t6_source t6 1k
rt7 t7_source t7 1k
rt8 t8_source t8 1k
rt9 t9_source t9 1k
rt10 t10_source t10 1k
rt11 t11_source t11 1k
rt12 t12_source t12 1k
rt13 t13_source t13 1k
rt14 t14_source t14 1k
rb0 b0_source b0 1k
rb1 b1_source b1 1k
rb2 b2_source b2 1k
rb3 b3_source b3 1k
rb4 b4_source b4 1k
rb5 b5_source b5 1k

* ladder, divider switch on
von pd_n 0 {vdd}
xladder t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 vref s out vcm pd_n vdd 0 ladder

* s follows the divider's own vcm, less the shift of vsum
* i(vsum) is the current that the legs draw out of s
esum s_hold 0 vcm 0 1
vsum s_hold s 0

* out follows s, less the shift of vfeedback, so rf carries no current until out is driven
efeedback out_hold 0 s 0 1
vfeedback out_hold out 0

* a weight needs the leg currents to a tenth of a nanoampere
* a 10 tohm shunt on every node spares klu gmin stepping at every point with the low-threshold
* driver pfets, and moves no leg current by even a picoampere
.options klu reltol=1e-7 vntol=1e-9 abstol=1e-15 rshunt=1e13

.control
set num_threads=1
save v(vcm) v(s) v(out) i(vsum) i(vfeedback)

let runs = 46
let base_level = vector(runs)
let line_index = vector(runs)
let vcm_v = vector(runs)
let s_v = vector(runs)
let out_v = vector(runs)
let drawn_a = vector(runs)
let feedback_a = vector(runs)

* each line toggled alone, from every line low and then from every line high
let k = 0
while k < 44
  let context = floor(k / 22)
  let index = k - 22 * context - 1
  alter @vbase[dc] = $&context
  alter @vline[dc] = $&index
  op
  let base_level[k] = context
  let line_index[k] = index
  let vcm_v[k] = v(vcm)
  let s_v[k] = v(s)
  let out_v[k] = v(out)
  let drawn_a[k] = i(vsum)
  let feedback_a[k] = i(vfeedback)
  destroy
  let k = k + 1
end

* rf, every line low and out driven 0.1 v above s
alter @vbase[dc] = 0
alter @vline[dc] = -1
alter @vfeedback[dc] = -0.1
op
let base_level[44] = 0
let line_index[44] = 100
let vcm_v[44] = v(vcm)
let s_v[44] = v(s)
let out_v[44] = v(out)
let drawn_a[44] = i(vsum)
let feedback_a[44] = i(vfeedback)
destroy

* thevenin resistance of the legs, every line low and s 10 mv above vcm
alter @vfeedback[dc] = 0
alter @vsum[dc] = -0.01
op
let base_level[45] = 0
let line_index[45] = 101
let vcm_v[45] = v(vcm)
let s_v[45] = v(s)
let out_v[45] = v(out)
let drawn_a[45] = i(vsum)
let feedback_a[45] = i(vfeedback)
destroy

setplot new
let run = vector(runs)
let base = const.base_level
let line = const.line_index
let vcm = const.vcm_v
let s = const.s_v
let out = const.out_v
let drawn = const.drawn_a
let feedback = const.feedback_a
setscale run
set wr_vecnames
set wr_singlescale
option numdgt=12
wrdata ladder_legs.txt base line vcm s out drawn feedback
.endc

.end
