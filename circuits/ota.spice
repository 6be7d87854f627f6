.subckt ota inp inn out fb ibias pd_n vdd vss

* bias mirror
xm_bias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 36 ua, so stage 1 slews at four times the sine's largest rate into cc at the slow corners
* wide, so it saturates below the 0.13 v that the degenerated pair leaves it at ss_cold
xm_tail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=130 l=2 ad=37.7 as=37.7 pd=260.58 ps=260.58

* degeneration
* about 3.7 kohm a side doubles the pair's linear range to 175 mv at the slow corners, and
* halves gm, which holds the unity gain of stage 1 near 10 mhz with the smaller cc.
* 2.85 um wide, because the difference of two 1.41 um resistors (sigma 38 ohm) times the
* 17 ua of each half put 0.66 mv of offset at the input
xr_degen_n tail source_n vss sky130_fd_pr__res_high_po w=2.85 l=31.9
xr_degen_p tail source_p vss sky130_fd_pr__res_high_po w=2.85 l=31.9

* input pair
* near weak inversion, so vgs stays below 0.55 v at ss_cold with body effect
* l is 3.2 because the lvt device's dibl sets the first stage gain
xm_inn mirror inn source_n vss sky130_fd_pr__nfet_01v8_lvt w=128 l=3.2 ad=37.12 as=37.12 pd=256.58 ps=256.58
xm_inp first_pair inp source_p vss sky130_fd_pr__nfet_01v8_lvt w=128 l=3.2 ad=37.12 as=37.12 pd=256.58 ps=256.58

* mirror load, degenerated
* the degenerated pair's gm is about 154 us and the load's 265 us, so the load's threshold
* mismatch reached the input 1.7 times over (sigma 1.7 mv there). About 5.3 kohm a side
* (gm r = 1.4) divides that by 2.4 for a drop of 94 mv, which leaves the pair 0.15 v across
* it at sf_cold. More resistance puts the mirror's pole nearer the crossover.
* 2.85 um wide: the two resistors' difference adds 0.3 mv at the input
xr_load_a vdd load_a vss sky130_fd_pr__res_high_po w=2.85 l=46.3
xr_load_b vdd load_b vss sky130_fd_pr__res_high_po w=2.85 l=46.3
xm_load_a mirror_drain mirror load_a vdd sky130_fd_pr__pfet_01v8 w=80 l=1.2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm_load_b first mirror load_b vdd sky130_fd_pr__pfet_01v8 w=80 l=1.2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* drain levellers, each a load resistor's drop in series with a drain whose current is set
* elsewhere. The degeneration lowers the mirror node by its drop, but not first, whose level
* the drive pfet's vgs sets: xr_drain lowers the drain of xm_inp to the mirror node's level,
* and xr_diode lifts the drain of xm_load_a to that of xm_load_b, so that neither the pair
* nor the load is offset by unequal drain voltages (1.2 to 1.5 mv less at out over the five
* corners)
xr_drain first first_pair vss sky130_fd_pr__res_high_po w=2.85 l=46.3
xr_diode mirror_drain mirror vss sky130_fd_pr__res_high_po w=2.85 l=46.3

* output stage
* moderate inversion, sources 235 ua at code 0 with 0.22 v across it at 1.62 v
xm_drive out first vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 ad=116 as=116 pd=800.58 ps=800.58
* 17.5 times the bias. The sine's fastest fall, through midscale at 3.7 v/us at ss_hot, takes
* 76 ua into the load, cc and cf and leaves the drive pfet more than half its current
xm_sink out ibias vss vss sky130_fd_pr__nfet_01v8 w=700 l=2 ad=203 as=203 pd=1400.58 ps=1400.58

* power-down clamp, which holds the drive pfet off while the bias is off
* 0.5 um long, because at 0.15 um its 6.9 na into stage 1's output moved out by 0.1 lsb at ff,
* 1.98 v, 85 c
xm_clamp_first first pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation
* 4.5 kohm puts the zero near 24 mhz, above the crossover at every corner
xr_null first comp vss sky130_fd_pr__res_high_po w=1.41 l=18.3
* 1.8 pf, which keeps the crossover well below the degenerated mirror's pole: 1.5 pf gave
* 60 degrees at sf_cold, code 1023
xc_miller comp out sky130_fd_pr__cap_mim_m3_1 w=29.9 l=29.9

* feedback capacitor across rf, far plate on its own port
* 5.5 pf makes each update a first-order step of about rf*cf (63 ns at tt), so the summing node
* moves little, and the full-scale step still settles within 800 ns at ss_hot
xc_feedback inn fb sky130_fd_pr__cap_mim_m3_1 w=52.4 l=52.4

* estimated wire loads
c_first first vss 20f
c_mirror mirror vss 20f
c_tail tail vss 20f
c_out out vss 50f
.ends ota
