.subckt leg_driver in out vref vss

* pre-driver
* the input swings to vdd, above vref, which holds the pfet off when it is high
xpre_p mid in vref vref sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.78 as=1.36 pd=4.78 ps=9.36
xpre_n mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter
* ron about 400 ohm each side at tt, 0.25 % of a 2r leg
* the pfet sees |vgs| = 1.0 v. A standard-threshold pfet there sits just above its threshold
* and its pull-up spread 0.70 to 2.79 times the pull-down over the corners, so it is a
* low-threshold device at its least length, four 5.85 um fingers in the 6 um column
xout_p out mid vref vref sky130_fd_pr__pfet_01v8_lvt w=23.4 l=0.35 nf=4 ad=3.393 as=5.0895 pd=24.56 ps=36.84
xout_n out mid vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=1.17 as=1.605 pd=7.56 ps=11.14

.ends
