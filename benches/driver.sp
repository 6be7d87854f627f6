leg driver on-resistance at the leg's working point

vsupply vdd 0 {vdd}

* pull-up, input high through a register's output resistance
vref_up_source vref_up_feed 0 {vref}
rref_up vref_up_feed vref_up 10
vin_up in_up_source 0 {vdd}
rin_up in_up_source in_up 1k
xdrv_up in_up out_up vref_up vdd 0 leg_driver
xr_up_a out_up mid_up 0 sky130_fd_pr__res_high_po w=0.69 l=168
xr_up_b mid_up leg_up 0 sky130_fd_pr__res_high_po w=0.69 l=168
vsense_up leg_up load 0

* pull-down, input low
* its reference carries only the leakage of the off pull-up and pre-driver
vref_down_source vref_down_feed 0 {vref}
rref_down vref_down_feed vref_down 10
vin_down in_down_source 0 0
rin_down in_down_source in_down 1k
xdrv_down in_down out_down vref_down vdd 0 leg_driver
xr_down_a out_down mid_down 0 sky130_fd_pr__res_high_po w=0.69 l=168
xr_down_b mid_down leg_down 0 sky130_fd_pr__res_high_po w=0.69 l=168
vsense_down leg_down load 0

* summing node at 0.7 vref, stepped 50 mV either way for two nearby load currents
vload load_center 0 {0.7*vref}
vstep load load_center 0

* a 50 mV step moves the output by about 100 uV, so the default tolerances are too loose
.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
set num_threads=1
save v(vref_up) v(out_up) i(vsense_up) v(out_down) i(vsense_down) i(vref_down_source)
dc vstep -50m 50m 50m
set wr_vecnames
set wr_singlescale
option numdgt=12
wrdata driver.txt v(vref_up) v(out_up) i(vsense_up) v(out_down) i(vsense_down) i(vref_down_source)
.endc

.end
