.subckt leg_driver in out vref vdd vss

* pull-up pre-driver on vdd
* the output pfet's gate rises to vdd, which holds the off pull-up at vgs = vdd - vref (0.62
* to 0.98 v). At vgs = 0 it leaked 15 na at tt and 5.9 ua at fs, 1.62 v, 85 c.
* the pre-drivers' 2 um devices keep the output's edges within 0.3 ns (rising) and 1.4 ns
* (falling) of the input at every corner. They are single fingers, because each finger
* extracts as a device of its own.
xpre_up_p gate_up in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_up_n gate_up in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-down pre-driver on vref
* the input swings to vdd, above vref, which holds the pfet off when it is high
xpre_down_p gate_down in vref vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_down_n gate_down in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter
* ron about 400 ohm each side at tt, 0.25 % of a 2r leg
* the pfet sees |vgs| = 1.0 v. A standard-threshold pfet there sits just above its threshold
* and its pull-up spread 0.70 to 2.79 times the pull-down over the corners, so it is a
* low-threshold device at its least length, four 5.85 um fingers in the 6 um column
* on a rising input the pull-up's gate falls from vdd, further than the pull-down's from
* vref, and on a falling input the vdd pre-driver switches first, so the two conduct together
* for less than 0.2 fc a transition
xout_p out gate_up vref vref sky130_fd_pr__pfet_01v8_lvt w=23.4 l=0.35 nf=4 ad=3.393 as=5.0895 pd=24.56 ps=36.84
xout_n out gate_down vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=1.17 as=1.605 pd=7.56 ps=11.14

.ends
