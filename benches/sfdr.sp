* track_hold sfdr bench, short form (N = 64, M = 31, 8 warm-up cycles)
.param fs=10e6 nsamp=64 mbin=31 warmup=8
.param fin={mbin/nsamp*fs} tstop={(warmup+nsamp)/fs+1n}

Xdut vin vout clk vdd 0 track_hold
Vdd vdd 0 {vdd}

* input behind 50 ohm, clock high for track
Vsrc src 0 sin(1.65 0.75 {fin})
Rsrc src vin 50
Vclk clk 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n {1/fs})
Cload vout 0 50f

* A 1 ns step ceiling keeps every figure within its tolerance of a 0.2 ns one
* (doc/benchmarks.md, Bench settings).
.tran 0.1n {tstop} 0 1n

.control
run
set wr_singlescale
set wr_vecnames
wrdata sfdr.txt v(vout) v(clk) v(xdut.gate) v(vin)
.endc
.end
