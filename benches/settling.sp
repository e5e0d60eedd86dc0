* track_hold settling bench: full-scale steps both ways, each applied in hold
.param fs=10e6 lo=0.9 hi=2.4

Xdut vin vout clk vdd vss track_hold
Vss vss 0 0
Vdd vdd 0 {vdd}

* three cycles at 0.9 V, the step up 10 ns into the third hold phase, five cycles at
* 2.4 V and the step down 10 ns into the fifth hold phase after it
Vsrc src 0 pwl(0 {lo} 260n {lo} 260.1n {hi} 760n {hi} 760.1n {lo})
Rsrc src vin 50

* clock high for track
Vclk clk 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n {1/fs})
Cload vout 0 50f

* A 1 ns step ceiling keeps every figure within its tolerance of a 0.2 ns one
* (doc/benchmarks.md, Bench settings).
.tran 0.1n 1u 0 1n

.control
run
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(vout) v(vin) v(clk)
.endc
.end
