whole dac with its register, 64 codes at 1 MS/s

.include $ROOT/circuits/dac.spice

* supplies
vvdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 10

* clock, reset and code inputs
vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 0.8u 0 0.801u {vdd})
rrst rst_source rst_n 1k
rpd 0 pd 1k

* the control block writes each bit's waveform before the run
vcode9 drive9 0 pwl(0 0 1 0)
vcode8 drive8 0 pwl(0 0 1 0)
vcode7 drive7 0 pwl(0 0 1 0)
vcode6 drive6 0 pwl(0 0 1 0)
vcode5 drive5 0 pwl(0 0 1 0)
vcode4 drive4 0 pwl(0 0 1 0)
vcode3 drive3 0 pwl(0 0 1 0)
vcode2 drive2 0 pwl(0 0 1 0)
vcode1 drive1 0 pwl(0 0 1 0)
vcode0 drive0 0 pwl(0 0 1 0)
rcode9 drive9 code9 1k
rcode8 drive8 code8 1k
rcode7 drive7 code7 1k
rcode6 drive6 code6 1k
rcode5 drive5 code5 1k
rcode4 drive4 code4 1k
rcode3 drive3 code3 1k
rcode2 drive2 code2 1k
rcode1 drive1 code1 1k
rcode0 drive0 code0 1k

xdac vdd 0 vref clk rst_n pd code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 out dac

* 10 pf load, at least 10 pf at every corner: 10.2 pf at low capacitance, 11.4 nominal, 12.8 high
xcload out 0 sky130_fd_pr__cap_mim_m3_1 w=75.5 l=75.5

* gear integration
* trapezoidal ringing on the kit flip-flops' storage nodes, which carry no
* parasitic capacitance, can flip a closed latch while its data input changes
.option method=gear

* with the extracted ladder a closed dfstp_1 still followed its data input 20 ns after the
* falling edge at the default reltol of 1e-3, so the tolerance is tightened to 3e-4. At 1e-4
* the run took 30 % more iterations for samples within 2e-5 lsb, and trtol=20 on top of 3e-4
* flipped a latch at ss_cold.
.options reltol=3e-4

* the extracted ladder has thousands of rc pieces, which klu solves faster
.options klu

.control
set num_threads=1

* code sequence
* spread codes in a fixed shuffled order, with a full-scale step from 0 to 1023 on the way
compose codes values 861 828 146 49 130 1007 844 16 455 309 422 698 958 97 292 909
+ 779 114 471 633 0 1023 926 179 601 390 65 244 536 341 991 406
+ 32 731 585 162 487 682 81 714 357 812 942 227 650 552 893 373
+ 520 666 260 568 276 877 747 796 438 974 211 325 617 763 195 503

* bit waveforms
* code k is launched 20 ns after the falling clock edge at 1 us + k us, as a register clocked on
* that edge would, and is taken 0.48 us later. A code that changes exactly with the falling edge
* can race through the kit's flip-flops (seen on dfstp_1 in simulation).
let high = @vvdd[dc]
let count = length(codes)
foreach bit 0 1 2 3 4 5 6 7 8 9
  let wave = 0*vector(2 + 4*count)
  let k = 0
  while k < count
    let level = high*(floor(codes[k]/2^$bit) - 2*floor(codes[k]/2^($bit+1)))
    let wave[2+4*k] = 1.02u + k*1u
    let wave[3+4*k] = wave[1+4*k]
    let wave[4+4*k] = 1.02u + k*1u + 1n
    let wave[5+4*k] = level
    let k = k + 1
  end
  let wave$bit = wave
end

* an alter inside the loop would read $bit[pwl] as an indexed variable
alter @vcode0[pwl] = wave0
alter @vcode1[pwl] = wave1
alter @vcode2[pwl] = wave2
alter @vcode3[pwl] = wave3
alter @vcode4[pwl] = wave4
alter @vcode5[pwl] = wave5
alter @vcode6[pwl] = wave6
alter @vcode7[pwl] = wave7
alter @vcode8[pwl] = wave8
alter @vcode9[pwl] = wave9

* run past the clock edge that ends the last update
* steps of up to 50 ns: limited to the 10 ns print step, a third of the points at tt were
* 10 ns steps between the edges
save v(clk) v(rst_n) v(out) v(vdd) i(vvdd) v(vref_source) i(vvref)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 10n 65.6u 0 50n

* iterations, points and rejected steps, for the log
rusage totiter traniter tranpoints rejected time loadtime factortime

set wr_singlescale
set wr_vecnames
wrdata function.txt v(clk) v(rst_n) v(out) v(vdd) i(vvdd) v(vref_source) i(vvref)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
