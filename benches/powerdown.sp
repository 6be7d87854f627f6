dac power-down current and wake to code 0

.include $ROOT/circuits/dac.spice

* supplies
vvdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 10

* power-down, released at 4 us
vpd pd_source 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
rpd pd_source pd 1k

* clock held low in power-down, then 1 MHz with its first rising edge 20 ns after pd falls
* the buffer has a supply of its own, so its current stays out of the dac's
vclkvdd vdd_clock 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 4.02u 1n 1n 499n 1u)
rclk clk_source clk_in 1k
xclkbuf clk_in 0 0 vdd_clock vdd_clock clk sky130_fd_sc_hd__clkbuf_2

* reset in power-down
* the register then holds a known code (512) up to the first edge, because the operating
* point alone can leave a latch metastable
vrst rst_source 0 pwl(0 0 1u 0 1.001u {vdd})
rrst rst_source rst_n 1k

* code 0
rcode9 0 code9 1k
rcode8 0 code8 1k
rcode7 0 code7 1k
rcode6 0 code6 1k
rcode5 0 code5 1k
rcode4 0 code4 1k
rcode3 0 code3 1k
rcode2 0 code2 1k
rcode1 0 code1 1k
rcode0 0 code0 1k

xdac vdd 0 vref clk rst_n pd code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 out dac

* 10 pf load, at least 10 pf at every corner: 10.2 pf at low capacitance, 11.4 nominal, 12.8 high
xcload out 0 sky130_fd_pr__cap_mim_m3_1 w=75.5 l=75.5

* gear integration
* trapezoidal ringing on the kit flip-flops' storage nodes, which carry no
* parasitic capacitance, can flip a closed latch while its data input changes
.option method=gear

* the wake is judged on a band of 0.49 mv, a third of the default tolerance at 1.4 v. At
* reltol=1e-4 the wake at tt reads 20 ns short of a run at 3e-5, and at 3e-4 40 ns short
.options reltol=1e-4

* the extracted ladder has thousands of rc pieces, which klu solves faster
.options klu

.control
set num_threads=1
save v(out) v(pd) v(vdd) v(vref_source) i(vvdd) i(vvref)
tran 10n 12u 0 50n

* iterations, points and rejected steps, for the log
rusage totiter traniter tranpoints rejected time loadtime factortime

set wr_singlescale
set wr_vecnames
wrdata powerdown.txt v(out) v(pd) v(vdd) v(vref_source) i(vvdd) i(vvref)
.endc

.end
