output noise of the dac at midscale

* supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref} ac 1
rreference vref_source vref 10

* code 512, segments t0 to t7 high and every binary bit low, through a register's output resistance
vhigh high 0 {vdd}
rt0 high t0 1k
rt1 high t1 1k
rt2 high t2 1k
rt3 high t3 1k
rt4 high t4 1k
rt5 high t5 1k
rt6 high t6 1k
rt7 high t7 1k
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

* 10 pf load, at least 10 pf at every corner: 10.2 pf at low capacitance, 11.4 nominal, 12.8 high
xc_load out 0 sky130_fd_pr__cap_mim_m3_1 w=75.5 l=75.5

* the noise analysis takes its own operating point without gmin stepping, and fails
* from nothing in hspice compatibility mode, so it starts from the midscale solution
.nodeset v(ibias)=0.6 v(xbias.nref)=0.73 v(xbias.pref)=0.63
+ v(xota.first)=0.78 v(xota.mirror)=0.75 v(xota.tail)=0.14 v(xota.source_n)=0.2 v(xota.source_p)=0.2
+ v(s)=0.7 v(vcm)=0.7 v(out)=0.9

* no klu here, because it breaks the noise analysis

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=10

op
let out_v = v(out)
echo "out_v = $&out_v"

* density from 10 hz to 10 mhz, and ngspice's own integral over that band
noise v(out) vreference dec 20 10 10meg
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
wrdata noise_total.txt onoise_total

* every device's share at 10 khz
noise v(out) vreference dec 1 10k 10k 1
wrdata noise_sources.txt all
.endc

.end
