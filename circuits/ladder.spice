.subckt ladder t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 vref s out vcm pd_n vdd vss

* leg drivers
* abutted in one row under the array, driver slot i under the a-unit at position 3i + 1
xdrv_t0 t0 dt0 vref vdd vss leg_driver
xdrv_t1 t1 dt1 vref vdd vss leg_driver
xdrv_t2 t2 dt2 vref vdd vss leg_driver
xdrv_t3 t3 dt3 vref vdd vss leg_driver
xdrv_t4 t4 dt4 vref vdd vss leg_driver
xdrv_t5 t5 dt5 vref vdd vss leg_driver
xdrv_t6 t6 dt6 vref vdd vss leg_driver
xdrv_t7 t7 dt7 vref vdd vss leg_driver
xdrv_t8 t8 dt8 vref vdd vss leg_driver
xdrv_t9 t9 dt9 vref vdd vss leg_driver
xdrv_t10 t10 dt10 vref vdd vss leg_driver
xdrv_t11 t11 dt11 vref vdd vss leg_driver
xdrv_t12 t12 dt12 vref vdd vss leg_driver
xdrv_t13 t13 dt13 vref vdd vss leg_driver
xdrv_t14 t14 dt14 vref vdd vss leg_driver
xdrv_b0 b0 db0 vref vdd vss leg_driver
xdrv_b1 b1 db1 vref vdd vss leg_driver
xdrv_b2 b2 db2 vref vdd vss leg_driver
xdrv_b3 b3 db3 vref vdd vss leg_driver
xdrv_b4 b4 db4 vref vdd vss leg_driver
xdrv_b5 b5 db5 vref vdd vss leg_driver
* the termination is held low through a driver of its own, so it has the legs' on-resistance
xdrv_term vss dterm vref vdd vss leg_driver

* segment legs, 2r each
* every 2r leg is an a-unit at position 3i + 1 and a b-unit at 68 - 3i in a row of 70
* units, so the leg is centred on the row, and its mid node is a track above the row
xr_t0a dt0 mt0 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t0b mt0 s vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t1a dt1 mt1 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t1b mt1 s vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t2a dt2 mt2 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t2b mt2 s vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t3a dt3 mt3 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t3b mt3 s vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t4a dt4 mt4 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t4b mt4 s vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t5a dt5 mt5 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t5b mt5 s vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t6a dt6 mt6 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t6b mt6 s vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t7a dt7 mt7 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t7b mt7 s vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t8a dt8 mt8 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t8b mt8 s vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t9a dt9 mt9 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t9b mt9 s vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t10a dt10 mt10 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t10b mt10 s vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t11a dt11 mt11 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t11b mt11 s vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t12a dt12 mt12 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t12b mt12 s vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t13a dt13 mt13 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t13b mt13 s vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t14a dt14 mt14 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_t14b mt14 s vss sky130_fd_pr__res_high_po w=0.69 l=168

* binary r-2r legs
xr_b0a db0 mb0 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_b0b mb0 n0 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_b1a db1 mb1 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_b1b mb1 n1 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_b2a db2 mb2 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_b2b mb2 n2 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_b3a db3 mb3 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_b3b mb3 n3 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_b4a db4 mb4 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_b4b mb4 n4 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_b5a db5 mb5 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_b5b mb5 n5 vss sky130_fd_pr__res_high_po w=0.69 l=168

* series units between nodes
xr_n0 n0 n1 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_n1 n1 n2 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_n2 n2 n3 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_n3 n3 n4 vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_n4 n4 n5 vss sky130_fd_pr__res_high_po w=0.69 l=168

* 2r termination at the lsb end
xr_terma dterm mterm vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_termb mterm n0 vss sky130_fd_pr__res_high_po w=0.69 l=168

* top node to s, which makes the binary section a 2r branch
* it drops into the s bus below the row through the same stub as the segment b-units
xr_top n5 s vss sky130_fd_pr__res_high_po w=0.69 l=168

* feedback, 8 units in parallel
* near both ends of the row, joined below the row on a collector that meets the s bus
* at the centre of the row alone, where the ota input is taken
xr_f0 s out vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_f1 s out vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_f2 s out vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_f3 s out vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_f4 s out vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_f5 s out vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_f6 s out vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_f7 s out vss sky130_fd_pr__res_high_po w=0.69 l=168

* common-mode divider, in the same array
xdiv vref vcm pd_n vss vcm_divider

* dummies
* one row of 70 units, closed by a dummy at both ends
xr_dummy_left vss vss vss sky130_fd_pr__res_high_po w=0.69 l=168
xr_dummy_right vss vss vss sky130_fd_pr__res_high_po w=0.69 l=168

.ends
