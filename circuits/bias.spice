.subckt bias ibias pd pd_n vdd vss

* power-down inverter, whose pd_n also gates the ota and the divider
* the pfet is 0.5 um long, because at 0.15 um it leaks 52 na in power-down at ff, 1.98 v, 85 c
xm_inv_p pd_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_inv_n pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference, vdd less one vgs over 7 units, about 1.9 ua at tt
* the enable switch has 1.2 kohm at tt and 1.6 kohm at sf_cold, and lowers the bias by 0.2 to
* 0.3 %. It is 0.5 um long, because a 0.15 um pfet leaks up to 150 na in power-down
xm_enable top pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr_ref1 top ref1 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_ref2 ref1 ref2 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_ref3 ref2 ref3 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_ref4 ref3 ref4 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_ref5 ref4 ref5 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_ref6 ref5 ref6 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_ref7 ref6 nref vss sky130_fd_pr__res_high_po w=0.69 l=168
xm_nref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sourced copy, 1:6
* six copies of the diode, because the model's threshold shifts with width
xm_ncopy pref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_pref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pout0 ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pout1 ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pout2 ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pout3 ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pout4 ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pout5 ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps
* in power-down each holds its node against leakage only, so the devices are small. The
* nfets leak under 20 pa in operation at every corner, ff at 1.98 v and 85 c included
* the pfet clamp is 0.5 um long, because at 0.15 um its leakage into pref cut the bias by
* 0.4 % at ff, 1.98 v, 85 c
xm_clamp_nref nref pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_clamp_pref pref pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_clamp_ibias ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
