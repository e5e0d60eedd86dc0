* track_hold stress bench: sfdr stimulus, then full-scale steps both ways
.param fs=10e6 nsamp=64 mbin=31
.param fin={mbin/nsamp*fs} amp=0.75

Xdut vin vout clk vdd vss track_hold
Vss vss 0 0
Vdd vdd 0 {vdd}

* 2.4 V for the first sample from a discharged chold, the sine from 60 ns to 7.26 us,
* then 0.9 V and 2.4 V steps; every change of level falls 10 ns into a hold phase
Vlevel level 0 pwl(0 2.4 60n 2.4 60.1n 1.65 7.26u 1.65 7.261u 0.9 7.56u 0.9 7.561u 2.4 7.86u 2.4 7.861u 0.9)
Venvelope envelope 0 pwl(0 0 60n 0 60.1n 1 7.26u 1 7.261u 0)
Bsrc src 0 V = v(level) + amp*sin(2*pi*fin*time)*v(envelope)
Rsrc src vin 50

* clock high for track
Vclk clk 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n {1/fs})
Cload vout 0 50f

.tran 0.1n 8.2u 0 0.2n
