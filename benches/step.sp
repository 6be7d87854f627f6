full-scale step of the dac into 10 pf

* supplies
vsup_ota vdd_ota 0 {vdd}
vsup_bias vdd_bias 0 {vdd}
vsup_ladder vdd_ladder 0 {vdd}
vsup_ref vref_src 0 {vref}
r_vref vref_src vref 10

* code 0, then 1023 from 200 ns, then 0 again from 2200 ns
* every line switches together through a register's output resistance with a 1 ns edge
vdrive drive 0 pwl(0 0 200n 0 201n {vdd} 2200n {vdd} 2201n 0)
rt0 drive t0 1k
rt1 drive t1 1k
rt2 drive t2 1k
rt3 drive t3 1k
rt4 drive t4 1k
rt5 drive t5 1k
rt6 drive t6 1k
rt7 drive t7 1k
rt8 drive t8 1k
rt9 drive t9 1k
rt10 drive t10 1k
rt11 drive t11 1k
rt12 drive t12 1k
rt13 drive t13 1k
rt14 drive t14 1k
rb0 drive b0 1k
rb1 drive b1 1k
rb2 drive b2 1k
rb3 drive b3 1k
rb4 drive b4 1k
rb5 drive b5 1k

* dac core
xladder t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 vref s out vcm pd_n vdd_ladder 0 ladder
xota vcm s out out ibias pd_n vdd_ota 0 ota
xbias ibias 0 pd_n vdd_bias 0 bias

* 10 pf load, at least 10 pf at every corner: 10.2 pf at low capacitance, 11.4 nominal, 12.8 high
xc_load out 0 sky130_fd_pr__cap_mim_m3_1 w=75.5 l=75.5

* settling to 0.5 lsb needs a tighter tolerance than the default
.options reltol=1e-5 vntol=1e-7

* the extracted ladder has thousands of rc pieces, which klu solves faster
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.2n 4.2u 0 0.5n
wrdata step_wave.txt v(drive) v(out) v(vcm)
.endc
.end
