.subckt ota inp inn out fb ibias vdd vss

* bias mirror
xm_bias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 24 ua, wide so it saturates below the 0.2 v that the pair leaves it
xm_tail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* input pair
* near weak inversion, so vgs stays below 0.55 v at ss_cold with body effect
* l is 3.2 because the lvt device's dibl sets the first stage gain
xm_inn mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt w=128 l=3.2 ad=37.12 as=37.12 pd=256.58 ps=256.58
xm_inp first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=128 l=3.2 ad=37.12 as=37.12 pd=256.58 ps=256.58

* mirror load
* its vsg at 12 ua matches the output pfet's at midscale, which keeps the systematic offset below 0.5 mv
xm_load_a mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1.2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm_load_b first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1.2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* output stage
* moderate inversion, sources 240 ua with 0.22 v across it at 1.62 v
xm_drive out first vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 ad=116 as=116 pd=800.58 ps=800.58
* 14 times the bias, itail*(1+cl/cc) plus the 30 ua from rf at the lowest bias
xm_sink out ibias vss vss sky130_fd_pr__nfet_01v8 w=560 l=2 ad=162.4 as=162.4 pd=1120.58 ps=1120.58

* compensation
* 4.5 kohm puts the zero near 13 mhz, for phase lead at the crossover
xr_null first comp vss sky130_fd_pr__res_high_po w=1.41 l=18.3
* 3 pf
xc_miller comp out sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6

* feedback capacitor across rf, far plate on its own port
xc_feedback inn fb sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* estimated wire loads
c_first first vss 20f
c_mirror mirror vss 20f
c_tail tail vss 20f
c_out out vss 50f
.ends ota
