.subckt dac vdd vss vref clk rst_n pd code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 out

* decoder and output register
xdecoder clk rst_n pd code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 vdd vss decoder

* analog core, driven by the register's 21 lines
xcore t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 pd vref out vdd vss dac_core

.ends dac

.subckt dac_core t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 pd vref out vdd vss

* drivers, resistor array and divider
xladder t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 vref s out vcm pd_n vdd vss ladder

* amplifier
xota vcm s out out ibias pd_n vdd vss ota
xbias ibias pd pd_n vdd vss bias

* estimate, output routed from the amplifier to the load
c_wire_out out vss 100f

.ends dac_core
