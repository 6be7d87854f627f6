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
* the register outputs are derived from one code source, which the control block steps
vcode code 0 0
bt0 t0_source 0 v = (floor((v(code) + 0.5) / 64) > 0) ? {vdd} : 0
bt1 t1_source 0 v = (floor((v(code) + 0.5) / 64) > 1) ? {vdd} : 0
bt2 t2_source 0 v = (floor((v(code) + 0.5) / 64) > 2) ? {vdd} : 0
bt3 t3_source 0 v = (floor((v(code) + 0.5) / 64) > 3) ? {vdd} : 0
bt4 t4_source 0 v = (floor((v(code) + 0.5) / 64) > 4) ? {vdd} : 0
bt5 t5_source 0 v = (floor((v(code) + 0.5) / 64) > 5) ? {vdd} : 0
bt6 t6_source 0 v = (floor((v(code) + 0.5) / 64) > 6) ? {vdd} : 0
bt7 t7_source 0 v = (floor((v(code) + 0.5) / 64) > 7) ? {vdd} : 0
bt8 t8_source 0 v = (floor((v(code) + 0.5) / 64) > 8) ? {vdd} : 0
bt9 t9_source 0 v = (floor((v(code) + 0.5) / 64) > 9) ? {vdd} : 0
bt10 t10_source 0 v = (floor((v(code) + 0.5) / 64) > 10) ? {vdd} : 0
bt11 t11_source 0 v = (floor((v(code) + 0.5) / 64) > 11) ? {vdd} : 0
bt12 t12_source 0 v = (floor((v(code) + 0.5) / 64) > 12) ? {vdd} : 0
bt13 t13_source 0 v = (floor((v(code) + 0.5) / 64) > 13) ? {vdd} : 0
bt14 t14_source 0 v = (floor((v(code) + 0.5) / 64) > 14) ? {vdd} : 0
bb0 b0_source 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bb1 b1_source 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bb2 b2_source 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bb3 b3_source 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bb4 b4_source 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bb5 b5_source 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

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
xladder t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 vref s out vcm 0 ladder
xota vcm s out ibias vdd 0 ota
xbias ibias vdd 0 bias
cload out 0 10p

* operating point of every code
* in hspice compatibility mode a dc sweep starts newton again at every code, and with the ota
* and its bias that often failed and fell back to gmin stepping, seconds a code on the
* extracted ladder. Each code is therefore an operating point of its own, started from
* nodesets that follow the solution every 32 codes, which takes about 6 iterations a code.
.param start_ibias=0.6 start_nref=0.7 start_pref=0.6 start_first=0.8 start_mirror=0.75
.param start_tail=0.2 start_s=0.7 start_vcm=0.7 start_out=1.4
.nodeset v(ibias)={start_ibias} v(xbias.nref)={start_nref} v(xbias.pref)={start_pref}
+ v(xota.first)={start_first} v(xota.mirror)={start_mirror} v(xota.tail)={start_tail}
+ v(s)={start_s} v(vcm)={start_vcm} v(out)={start_out}
* klu, with 10 tohm from every node to ground: without the shunt, klu's newton steps took
* about 240 iterations a code with the low-threshold driver pfets (14 with sparse 1.3)
.options klu reltol=1e-4 rshunt=1e13

.control
set num_threads=1
save v(out) v(ibias) v(xbias.nref) v(xbias.pref) v(xota.first) v(xota.mirror) v(xota.tail)
save v(s) v(vcm)

let sweep_out = vector(1024)
let code = 0
while code < 1024
  alter @vcode[dc] = $&code
  op
  let sweep_out[code] = v(out)

  * nodesets moved to this solution
  if code % 32 = 0
    let start = v(ibias)
    alterparam start_ibias = $&start
    let start = v(xbias.nref)
    alterparam start_nref = $&start
    let start = v(xbias.pref)
    alterparam start_pref = $&start
    let start = v(xota.first)
    alterparam start_first = $&start
    let start = v(xota.mirror)
    alterparam start_mirror = $&start
    let start = v(xota.tail)
    alterparam start_tail = $&start
    let start = v(s)
    alterparam start_s = $&start
    let start = v(vcm)
    alterparam start_vcm = $&start
    let start = v(out)
    alterparam start_out = $&start
    reset
  end

  destroy
  let code = code + 1
end

* one table, code and output
setplot new
let code = vector(1024)
let out = const.sweep_out
setscale code
set wr_vecnames
set wr_singlescale
wrdata linearity.txt out
.endc

.end
