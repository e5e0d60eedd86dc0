* track_hold noise bench: sfdr stimulus with kT/C-sized noise in series with vin
.param fs=10e6 nsamp=64 mbin=31 warmup=8
.param fin={mbin/nsamp*fs} tstop={(warmup+nsamp)/fs+1n}
.param noise_rms=0

Xdut vin vout clk vdd 0 track_hold
Vdd vdd 0 {vdd}

* input behind 50 ohm, clock high for track
Vsrc src 0 sin(1.65 0.75 {fin})
Rsrc noisy vin 50
Vclk clk 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n {1/fs})
Cload vout 0 50f

* Gaussian noise, a new value every period in mid-hold (75 ns), so that each track phase
* settles onto one value and every held sample carries variance noise_rms^2. trrandom
* repeats under signoff's seed; trnoise does not.
Vnoise noisy src dc 0 trrandom(2 {1/fs} 75n {noise_rms} 0)

* The hold capacitance: 10 uA for 21 ns (210 fC) into vout in the first hold phase, a
* warm-up one. The control script below divides the same charge by the step of vout.
Icharge 0 vout pulse(0 10u 60n 1n 1n 20n 1)
Btemp temp_c 0 V=temper

* A 1 ns step ceiling keeps every figure within its tolerance of a 0.2 ns one
* (doc/benchmarks.md, Bench settings).
.tran 0.1n {tstop} 0 1n

.control
* noise-free run, then kT/C of the capacitance that holds vout
run
set wr_singlescale
set wr_vecnames
wrdata noise_quiet.txt v(vout) v(clk) v(vin)
meas tran hold_before find v(vout) at=58n
meas tran hold_after find v(vout) at=90n
let hold_cap_f = 210e-15/(hold_after - hold_before)
let temp_k = v(temp_c)[0] + 273.15
let ktc_rms = sqrt(boltz*temp_k/hold_cap_f)
echo "hold_cap_f = $&hold_cap_f" > noise_ktc.txt
echo "temp_k = $&temp_k" >> noise_ktc.txt
echo "ktc_rms_v = $&ktc_rms" >> noise_ktc.txt

* the same stimulus with noise_rms = sqrt(kT/C)
alterparam noise_rms = $&ktc_rms
reset
run
wrdata noise.txt v(vout) v(clk) v(vin)
.endc
.end
