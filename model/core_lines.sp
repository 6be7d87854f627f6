dac core driven by the register's 21 lines, 64 codes at 1 MS/s

.include $ROOT/circuits/dac.spice

* supplies
vvdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 10

* update marker and lines at vdd level
* model_bench.py writes these sources from the codes before the run: code 512 until 1.5 us, then
* a code a microsecond, every line switching with a 1 ns edge where the marker toggles
.include core_lines.inc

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

xcore t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 0 vref out vdd 0 dac_core

* 10 pf load, at least 10 pf at every corner: 10.2 pf at low capacitance, 11.4 nominal, 12.8 high
xcload out 0 sky130_fd_pr__cap_mim_m3_1 w=75.5 l=75.5

* gear integration
.option method=gear

* the extracted ladder has thousands of rc pieces, which klu solves faster
.options klu

.control
set num_threads=1

* 64 updates from 1.5 us, and the marker edge that ends the last
save v(update) v(vdd) v(out)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+ v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
* steps of up to 50 ns where out has settled
* 100 ns steps put the sample after the full-scale fall 0.004 lsb off a run with 10 ns steps at tt
tran 10n 65.6u 0 50n

set wr_singlescale
set wr_vecnames
wrdata core_lines.txt v(update) v(vdd) v(out)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+ v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
.endc

.end
