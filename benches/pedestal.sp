* track_hold pedestal bench: nine DC levels from 0.9 V to 2.4 V, three clock cycles each
.param fs=10e6 lo=0.9 step=0.1875

Xdut vin vout clk vdd vss track_hold
Vss vss 0 0
Vdd vdd 0 {vdd}

* each new level starts 10 ns into a hold phase and stands for four clock periods, so that
* three whole track and hold cycles follow it before the next change; the first level
* stands one period longer, because its first track phase charges chold from 0 V
Vsrc src 0 pwl(0 {lo}
+ 460n {lo} 460.1n {lo+step}
+ 860n {lo+step} 860.1n {lo+2*step}
+ 1260n {lo+2*step} 1260.1n {lo+3*step}
+ 1660n {lo+3*step} 1660.1n {lo+4*step}
+ 2060n {lo+4*step} 2060.1n {lo+5*step}
+ 2460n {lo+5*step} 2460.1n {lo+6*step}
+ 2860n {lo+6*step} 2860.1n {lo+7*step}
+ 3260n {lo+7*step} 3260.1n {lo+8*step})
Rsrc src vin 50

* clock high for track
Vclk clk 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n {1/fs})
Cload vout 0 50f

* A 0.5 ns step ceiling keeps every figure within its tolerance of a 0.2 ns one
* (doc/benchmarks.md, Bench settings); at 1 ns the body-ground instants moved 6 ps.
.tran 0.1n 3.62u 0 0.5n

.control
run
set wr_singlescale
set wr_vecnames
wrdata pedestal.txt v(vout) v(vin) v(clk) v(xdut.gate) v(xdut.body) v(xdut.trk_bd)
.endc
.end
