dac core driven by the register's 21 lines with a full-scale sine, 16 points an update

.include $ROOT/circuits/dac.spice

* supplies
vvdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 10

* update marker, lines at vdd level, sample instants and the run's stop time
* sine_bench.py writes these before the run: code 512 until 1.5 us, then the lead-in and the
* record a code a microsecond, every line switching with a 1 ns edge where the marker toggles
.include sine_lines.inc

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

* at tt these settings moved the sfdr and h2 to h5 by 0.7 db at most against reltol 1e-6 with steps
* of up to 0.5 ns (11 cycles in 116 updates), where reltol 1e-4 or 20 ns steps moved h2 to h4 by up to
* 3.4 db against reltol 1e-6 with 2 ns steps (13 cycles in 128 updates)
.options reltol=1e-5 vntol=1e-7

* the extracted ladder has thousands of rc pieces, which klu solves faster
.options klu

.control
set num_threads=1

* steps of up to 5 ns, and one onto every sample instant
save v(update) v(vdd) v(out) v(xcore.s) v(xcore.vcm)
tran 10n $&stop_time 0 5n

* iterations, points and rejected steps, for the log
rusage totiter traniter tranpoints rejected time loadtime factortime

set wr_singlescale
set wr_vecnames
* steps near the line edges can be 1e-14 s apart, so time is printed to full double precision
option numdgt=15
wrdata sine.txt v(update) v(vdd) v(out) v(xcore.s) v(xcore.vcm)
.endc

.end
