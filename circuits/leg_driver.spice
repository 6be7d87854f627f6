.subckt leg_driver in out vref vss

* pre-driver
* the input swings to vdd, above vref, which holds the pfet off when it is high
xpre_p mid in vref vref sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.78 as=1.36 pd=4.78 ps=9.36
xpre_n mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter
* ron about 400 ohm each side at tt, 0.25 % of a 2r leg
* the pfet sees |vgs| = 1.0 v, only just above its threshold, so it is 5.85 times the nfet width
* six fingers fit the 6 um column of the array; wide fingers lose the narrow-width gain,
* so the pfet is 35.1 um where 1.1 um fingers needed 33 um for the same pull-up
xout_p out mid vref vref sky130_fd_pr__pfet_01v8 w=35.1 l=0.15 nf=6 ad=6.8445 as=8.541 pd=37.44 ps=49.72
xout_n out mid vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=1.17 as=1.605 pd=7.56 ps=11.14

.ends
