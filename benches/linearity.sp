* static linearity of the dac over all 1024 codes

* the ota and bias schematics serve the ladder's own configuration, where they are no cells.
* Where they are cells, signoff drops these copies for its own.
.include $ROOT/circuits/ota.spice
.include $ROOT/circuits/bias.spice

* supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10

* code stimulus
* the register outputs are derived from one code, which steps once a second
* each line ramps from its level at the previous code over the first millisecond of the second,
* because a step took the time step below ngspice's minimum at code 64 at sf_cold under mismatch
.param edge = 1m
bcode code 0 v = floor(time)
.func share() {min(1, (time - floor(time)) / edge)}
.func segment(c, k) {floor((c + 0.5) / 64) > k ? 1 : 0}
.func bit(c, k) {floor((c + 0.5) / pow(2, k)) - 2 * floor((c + 0.5) / pow(2, k + 1))}
.func segment_line(k) {(1 - share()) * segment(max(v(code) - 1, 0), k) + share() * segment(v(code), k)}
.func bit_line(k) {(1 - share()) * bit(max(v(code) - 1, 0), k) + share() * bit(v(code), k)}
bt0 t0_source 0 v = {vdd} * segment_line(0)
bt1 t1_source 0 v = {vdd} * segment_line(1)
bt2 t2_source 0 v = {vdd} * segment_line(2)
bt3 t3_source 0 v = {vdd} * segment_line(3)
bt4 t4_source 0 v = {vdd} * segment_line(4)
bt5 t5_source 0 v = {vdd} * segment_line(5)
bt6 t6_source 0 v = {vdd} * segment_line(6)
bt7 t7_source 0 v = {vdd} * segment_line(7)
bt8 t8_source 0 v = {vdd} * segment_line(8)
bt9 t9_source 0 v = {vdd} * segment_line(9)
bt10 t10_source 0 v = {vdd} * segment_line(10)
bt11 t11_source 0 v = {vdd} * segment_line(11)
bt12 t12_source 0 v = {vdd} * segment_line(12)
bt13 t13_source 0 v = {vdd} * segment_line(13)
bt14 t14_source 0 v = {vdd} * segment_line(14)
bb0 b0_source 0 v = {vdd} * bit_line(0)
bb1 b1_source 0 v = {vdd} * bit_line(1)
bb2 b2_source 0 v = {vdd} * bit_line(2)
bb3 b3_source 0 v = {vdd} * bit_line(3)
bb4 b4_source 0 v = {vdd} * bit_line(4)
bb5 b5_source 0 v = {vdd} * bit_line(5)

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

* dac
xladder t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 vref s out vcm pd_n vdd 0 ladder
xota vcm s out out ibias pd_n vdd 0 ota
xbias ibias 0 pd_n vdd 0 bias
cload out 0 10p

* every code from the previous code's solution
* in hspice compatibility mode an op, and every point of a dc sweep, starts newton again from
* nothing, about 11 iterations a code with the ota and its bias, and each op sets the circuit up
* again. A transient with one code a second starts each code from the last one's solution, about
* 8 to 9 iterations a code. Its capacitor currents are of the order of 10 fA (10 pF at out
* moving 1 mV in 1 s), so each point is the code's operating point. A longer step only makes
* the truncation error control take more points.
* itl4 is raised so that a code whose drivers need more iterations does not cut the step.
.nodeset v(ibias)=0.6 v(xbias.nref)=0.7 v(xbias.pref)=0.6
+ v(xota.first)=0.8 v(xota.mirror)=0.75 v(xota.tail)=0.14 v(xota.source_n)=0.2 v(xota.source_p)=0.2
+ v(s)=0.7 v(vcm)=0.7 v(out)=1.4
* klu, with 10 tohm from every node to ground: without the shunt, klu's newton steps took
* about 240 iterations a code with the low-threshold driver pfets (14 with sparse 1.3)
.options klu reltol=1e-4 rshunt=1e13 method=gear itl4=100

.control
set num_threads=1
save v(out) v(code)
let sweep_out = vector(1024)
let samples = 0 * vector(1024)
tran 1 1023.5 0 1

* iterations and points, for the log
rusage totiter traniter tranpoints rejected time loadtime factortime

* last point of each code
let point_out = v(out)
let point_code = v(code)
let points = length(point_code)
let point = 0
while point < points
  let code = point_code[point]
  let sweep_out[code] = point_out[point]
  let samples[code] = samples[code] + 1
  let point = point + 1
end

* one table, code and output, only when every code has its point
if vecmin(samples) > 0
  setplot new
  let code = vector(1024)
  let out = const.sweep_out
  setscale code
  set wr_vecnames
  set wr_singlescale
  wrdata linearity.txt out
else
  echo linearity: a code has no point in the transient
end
.endc

.end
