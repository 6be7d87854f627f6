loop gain of the dac loop at the ota output

* supplies
vsup_ota vdd_ota 0 {vdd}
vsup_bias vdd_bias 0 {vdd}
vsup_ladder vdd_ladder 0 {vdd}
vsup_ref vref_src 0 {vref}
r_vref vref_src vref 10

* code lines at vdd level through a register's output resistance
.param seg = {floor(code/64)}
vt0 dt0 0 {vdd*min(max(seg-0, 0), 1)}
vt1 dt1 0 {vdd*min(max(seg-1, 0), 1)}
vt2 dt2 0 {vdd*min(max(seg-2, 0), 1)}
vt3 dt3 0 {vdd*min(max(seg-3, 0), 1)}
vt4 dt4 0 {vdd*min(max(seg-4, 0), 1)}
vt5 dt5 0 {vdd*min(max(seg-5, 0), 1)}
vt6 dt6 0 {vdd*min(max(seg-6, 0), 1)}
vt7 dt7 0 {vdd*min(max(seg-7, 0), 1)}
vt8 dt8 0 {vdd*min(max(seg-8, 0), 1)}
vt9 dt9 0 {vdd*min(max(seg-9, 0), 1)}
vt10 dt10 0 {vdd*min(max(seg-10, 0), 1)}
vt11 dt11 0 {vdd*min(max(seg-11, 0), 1)}
vt12 dt12 0 {vdd*min(max(seg-12, 0), 1)}
vt13 dt13 0 {vdd*min(max(seg-13, 0), 1)}
vt14 dt14 0 {vdd*min(max(seg-14, 0), 1)}
vb0 db0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vb1 db1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 db2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb3 db3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb4 db4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vb5 db5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
rt0 dt0 t0 1k
rt1 dt1 t1 1k
rt2 dt2 t2 1k
rt3 dt3 t3 1k
rt4 dt4 t4 1k
rt5 dt5 t5 1k
rt6 dt6 t6 1k
rt7 dt7 t7 1k
rt8 dt8 t8 1k
rt9 dt9 t9 1k
rt10 dt10 t10 1k
rt11 dt11 t11 1k
rt12 dt12 t12 1k
rt13 dt13 t13 1k
rt14 dt14 t14 1k
rb0 db0 b0 1k
rb1 db1 b1 1k
rb2 db2 b2 1k
rb3 db3 b3 1k
rb4 db4 b4 1k
rb5 db5 b5 1k

* dac core
xladder t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 vref s out vcm pd_n vdd_ladder 0 ladder
* cf's far plate sits on the load side of the break with rf, so the loop gain carries both
xota vcm s oa out ibias pd_n vdd_ota 0 ota
xbias ibias 0 pd_n vdd_bias 0 bias

* 10 pf load, at least 10 pf at every corner: 10.2 pf at low capacitance, 11.4 nominal, 12.8 high
xc_load out 0 sky130_fd_pr__cap_mim_m3_1 w=75.5 l=75.5

* loop break at the ota output
* a voltage and then a current injection keep the loading on both sides (tian's method)
vinj out oa dc 0 ac 1
iinj 0 oa dc 0 ac 0

* the extracted ladder has thousands of rc pieces, which klu solves faster
.options klu

.control
set num_threads=1

op
let tail_v = v(xota.tail)
let out_v = v(out)
let ota_power_mw = -1e3*v(vdd_ota)*i(vsup_ota)
let bias_power_mw = -1e3*v(vdd_bias)*i(vsup_bias)
echo "tail_v = $&tail_v"
echo "out_v = $&out_v"
echo "ota_power_mw = $&ota_power_mw"
echo "bias_power_mw = $&bias_power_mw"

* voltage injection
ac dec 50 10 1g
let tv = -v(oa)/v(out)
let beta = v(s)/v(out)

* current injection
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 50 10 1g
let ti = -(1+i(vinj))/i(vinj)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tdeg = 180/pi*cph(t)

* loop gain table for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt tdb tdeg

let unity_hz = -1
let tdeg_x = -1000
let tdeg_dc = -1000
let lg_db = -1000
meas ac lg_db find tdb at=10
meas ac tdeg_dc find tdeg at=10
meas ac unity_hz when tdb=0 fall=1
meas ac tdeg_x find tdeg when tdb=0 fall=1

* a loop that starts near 180 degrees is positive feedback, whatever its margin reads
if unity_hz < 0
  echo "error: loop gain never crosses 0 db"
else
  if tdeg_x < -900 or abs(tdeg_dc) > 90
    echo "error: no phase at the crossover, or the loop is positive feedback"
  else
    let phase_margin_deg = 180 + tdeg_x
    let unity_mhz = unity_hz/1e6
    echo "phase_margin_deg = $&phase_margin_deg"
    echo "unity_mhz = $&unity_mhz"
  end
end

* open-loop gain with its real load, the loop gain over the feedback factor
let aol = t/ac1.beta
let aol_db = -1000
meas ac aol_db find vdb(aol) at=10
if lg_db > -900
  echo "loop_gain_db = $&lg_db"
end
if aol_db > -900
  echo "openloop_gain_db = $&aol_db"
end
.endc
.end
