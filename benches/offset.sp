midscale offset of the dac, one operating point at code 512

* the ota and bias schematics serve the ladder's own configuration, where they are no cells.
* Where they are cells, signoff drops these copies for its own.
.include $ROOT/circuits/ota.spice
.include $ROOT/circuits/bias.spice

* supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10

* code 512: segments t0 to t7 high, the rest and every bit low, through a register's 1 kohm
rt0 vdd t0 1k
rt1 vdd t1 1k
rt2 vdd t2 1k
rt3 vdd t3 1k
rt4 vdd t4 1k
rt5 vdd t5 1k
rt6 vdd t6 1k
rt7 vdd t7 1k
rt8 0 t8 1k
rt9 0 t9 1k
rt10 0 t10 1k
rt11 0 t11 1k
rt12 0 t12 1k
rt13 0 t13 1k
rt14 0 t14 1k
rb0 0 b0 1k
rb1 0 b1 1k
rb2 0 b2 1k
rb3 0 b3 1k
rb4 0 b4 1k
rb5 0 b5 1k

* dac
xladder t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 vref s out vcm pd_n vdd 0 ladder
xota vcm s out out ibias pd_n vdd 0 ota
xbias ibias 0 pd_n vdd 0 bias
cload out 0 10p

.nodeset v(ibias)=0.6 v(xbias.nref)=0.7 v(xbias.pref)=0.6
+ v(xota.first)=0.8 v(xota.mirror)=0.75 v(xota.tail)=0.14 v(xota.source_n)=0.2 v(xota.source_p)=0.2
+ v(s)=0.7 v(vcm)=0.7 v(out)=0.9
* klu and a 10 tohm shunt on every node, as in the linearity bench
.options klu reltol=1e-4 rshunt=1e13

.control
set num_threads=1
op
* the row's figure: output at code 512 minus 0.9 v, as the linearity bench takes it
let offset_mv = 1e3*(v(out) - 0.9)
* its parts: the ota's input offset, doubled by the loop's noise gain about vcm, and vcm
let ota_input_mv = 1e3*(v(s) - v(vcm))
let vcm_v = v(vcm)
echo "offset_mv = $&offset_mv"
echo "ota_input_mv = $&ota_input_mv"
echo "vcm_v = $&vcm_v"
.endc

.end
