* track_hold input-slew bench: full-scale input ramps that end at a hold edge
* The stress command wraps this fragment; signoff sets slew (V/ns) with --at slew=...
* The input rests at 0.9 V, ramps to 2.4 V so that it arrives at the hold edge at
* 350.25 ns (clk at vdd/2), rests at 2.4 V, and ramps back to 0.9 V to arrive at the
* hold edge at 650.25 ns.
.param ramp={1.5/slew*1e-9}

Xdut vin vout clk vdd vss track_hold
Vss vss 0 0
Vdd vdd 0 {vdd}

Vsrc src 0 pwl(0 0.9 {350.25e-9-ramp} 0.9 350.25e-9 2.4 {650.25e-9-ramp} 2.4 650.25e-9 0.9)
Rsrc src vin 50

* clock high for track
Vclk clk 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
Cload vout 0 50f

.tran 0.1n 900n 0 0.2n
