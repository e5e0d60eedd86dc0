* track_hold sfdr bench, full form (N = 256, M = 127, 8 warm-up cycles), for runs outside CI
.param fs=10e6 nsamp=256 mbin=127 warmup=8
.param fin={mbin/nsamp*fs} tstop={(warmup+nsamp)/fs+1n}

Xdut vin vout clk vdd 0 track_hold
Vdd vdd 0 {vdd}

* input behind 50 ohm, clock high for track
Vsrc src 0 sin(1.65 0.75 {fin})
Rsrc src vin 50
Vclk clk 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n {1/fs})
Cload vout 0 50f

.tran 0.1n {tstop} 0 0.2n

.control
run
set wr_singlescale
set wr_vecnames
wrdata sfdr.txt v(vout) v(clk) v(xdut.gate) v(vin)
.endc
.end
