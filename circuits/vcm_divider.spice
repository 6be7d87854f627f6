.subckt vcm_divider vref vcm pd_n vss

* upper side, 7 units in parallel
xr_up0 vref vcm vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_up1 vref vcm vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_up2 vref vcm vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_up3 vref vcm vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_up4 vref vcm vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_up5 vref vcm vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_up6 vref vcm vss sky130_fd_pr__res_high_po w=0.69 l=168

* lower side, 3 units in parallel
xr_dn0 vcm foot vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_dn1 vcm foot vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_dn2 vcm foot vss sky130_fd_pr__res_high_po w=0.69 l=168

* power-down switch, which cuts the divider's 26 ua
* each ohm moves vcm by 7.9 uv, so the limit is 12 ohm. It is 6.3 ohm at tt and 8.8 ohm at
* worst (ss, 1.62 v, 85 c), where 45 um gave 23.7 ohm
xm_switch foot pd_n vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=20 ad=23.4 as=25.14 pd=127.8 ps=140.38

* decoupling, 3.6 pf against 8 kohm
* the bottom plate goes to vss because it carries the larger parasitic
xc_dec0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_dec1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends
