ladder, ota and bias driven by the register's 21 lines: every segment line alone, five segments and bit b5 about midscale

* supplies
vvdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 10

* update marker, lines at vdd level and the run's stop time
* model_bench.py writes these from the step codes before the run: code 512 until 1.5 us, then
* a code a microsecond, every line switching with a 1 ns edge where the marker toggles
.include loop_steps.inc

* register output resistance
rt14 t14_source t14 1k
rt13 t13_source t13 1k
rt12 t12_source t12 1k
rt11 t11_source t11 1k
rt10 t10_source t10 1k
rt9 t9_source t9 1k
rt8 t8_source t8 1k
rt7 t7_source t7 1k
rt6 t6_source t6 1k
rt5 t5_source t5 1k
rt4 t4_source t4 1k
rt3 t3_source t3 1k
rt2 t2_source t2 1k
rt1 t1_source t1 1k
rt0 t0_source t0 1k
rb5 b5_source b5 1k
rb4 b4_source b4 1k
rb3 b3_source b3 1k
rb2 b2_source b2 1k
rb1 b1_source b1 1k
rb0 b0_source b0 1k

* the blocks themselves, not dac_core, so that a slip at dac_core's instances stays out of the model
xladder t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 vref s out vcm pd_n vdd 0 ladder
xota vcm s out out ibias pd_n vdd 0 ota
xbias ibias 0 pd_n vdd 0 bias

* dac_core's estimate of the output wire
c_wire_out out 0 100f

* 10 pf load, at least 10 pf at every corner: 10.2 pf at low capacitance, 11.4 nominal, 12.8 high
xcload out 0 sky130_fd_pr__cap_mim_m3_1 w=75.5 l=75.5

* gear integration
.option method=gear

* against steps of up to 2 ns at reltol 1e-5, every step's area moved by 0.04 to 0.07 ns of
* time constant at tt, alike to 0.03 ns, in 40 % of the time
.options reltol=1e-4 klu

.control
set num_threads=1
save v(update) v(vdd) v(out)
tran 0.5n $&stop_time 0 5n

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata loop_steps.txt v(update) v(vdd) v(out)
.endc

.end
