dac start-up from a supply ramp, reset held through the ramp

.include $ROOT/circuits/dac.spice

* supplies, ramped together over 5 us
vvdd vdd 0 pwl(0 0 5u {vdd})
vvref vref_source 0 pwl(0 0 5u {vref})
rvref vref_source vref 10

* clock from a kit buffer on the ramping supply, so its swing follows vdd
vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_source clk_in 1k
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* reset released 2 us after the ramp
vrst rst_source 0 pwl(0 0 7u 0 7.001u {vdd})
rrst rst_source rst_n 1k

* awake
rpd 0 pd 1k

* code 512, which the register ignores while in reset
rcode9 vdd code9 1k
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

* the extracted ladder has thousands of rc pieces, which klu solves faster
.options klu

.control
set num_threads=1
save v(out) v(vdd) v(vref_source) v(rst_n) v(clk)
tran 10n 40u 0 20n
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(out) v(vdd) v(vref_source) v(rst_n) v(clk)
.endc

.end
