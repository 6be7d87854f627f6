dac core at code 0, out falling to 0 v after pd rises

.include $ROOT/circuits/dac.spice

* supplies
vvdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 10

* pd at vdd level, from the operating point with the core awake
vpd pd 0 pwl(0 0 100n 0 101n {vdd})

* code 0 holds every line low, as the decoder does in power-down, so pd is the only change
xcore 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pd vref out vdd 0 dac_core

* 10 pf load, at least 10 pf at every corner: 10.2 pf at low capacitance, 11.4 nominal, 12.8 high
xcload out 0 sky130_fd_pr__cap_mim_m3_1 w=75.5 l=75.5

* gear integration
.option method=gear

* the extracted ladder has thousands of rc pieces, which klu solves faster
.options klu

.control
set num_threads=1
save v(pd) v(vdd) v(out)
tran 1n 2.8u 0 10n

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata powerdown_decay.txt v(pd) v(vdd) v(out)
.endc

.end
