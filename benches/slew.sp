* track_hold input-slew bench, judged by the stress command
.param ramp={1.5/slew*1e-9}

Xdut vin vout clk vdd vss track_hold
Vss vss 0 0
Vdd vdd 0 {vdd}

* full-scale ramps at slew V/ns (set by --at slew=...), each arriving at a hold edge:
* up to 2.4 V at 350.25 ns and back to 0.9 V at 650.25 ns, where clk crosses vdd/2
Vsrc src 0 pwl(0 0.9 {350.25e-9-ramp} 0.9 350.25e-9 2.4 {650.25e-9-ramp} 2.4 650.25e-9 0.9)
Rsrc src vin 50

* clock high for track
Vclk clk 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
Cload vout 0 50f

.tran 0.1n 900n 0 0.2n
