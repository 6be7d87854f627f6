* cells as signoff writes them for a command bench, cut down to a few devices of each kind
.subckt ladder t0 vref s out vcm pd_n vdd vss
X0 n1__a_10731_16784t1 n0__a_11531_n17216t1 vss__label27xt151 sky130_fd_pr__res_high_po_0p69 l=168
X2 vss__label27xt247 xdrv_t13_gate_down__a_23988_n22281t2 dt13 vss__label27xt246 sky130_fd_pr__nfet_01v8 ad=0.51 pd=3.68 as=0.2925 ps=1.89 w=1.5 l=0.15
X9 vdd__label26xt5 t6__label8xt0 xdrv_t6_gate_up__a_3695_n23360t0 vdd__label26xt4 sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X13 dt5__a_19512_n22381t1 xdrv_t5_gate_up vref__label21xt59 vref__label21xt58 sky130_fd_pr__pfet_01v8_lvt ad=0.84825 pd=6.14 as=1.6965 ps=12.28 w=5.85 l=0.35
X47 vref__label21xt197 xdrv_t5_gate_up__a_19295_n23360t2 dt5__a_19512_n22381t4 vref__label21xt196 sky130_fd_pr__pfet_01v8_lvt ad=1.6965 pd=12.28 as=0.84825 ps=6.14 w=5.85 l=0.35
.ends ladder

.subckt leg_driver in out vref vdd vss
xpre_up_p gate_up in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_up_n gate_up in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_down_p gate_down in vref vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_down_n gate_down in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p out gate_up vref vref sky130_fd_pr__pfet_01v8_lvt w=23.4 l=0.35 nf=4 ad=3.393 as=5.0895 pd=24.56 ps=36.84
xout_n out gate_down vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=1.17 as=1.605 pd=7.56 ps=11.14
.ends leg_driver

.subckt ota inp inn out fb ibias pd_n vdd vss
xm_inn mirror inn source_n vss sky130_fd_pr__nfet_01v8_lvt w=128 l=3.2 ad=37.12 as=37.12 pd=256.58 ps=256.58
.ends ota
