* A hand-written netlist in the form that Magic writes with parasitics "rc": net g is cut
* into its own node g and two pieces, g__label1xt0 and g__label1xt1, which the gates of
* X0 and X1 sit on; the isolated p-well net w has two pieces under the two bodies; the
* port vss has a piece under X2's body. X0 and X1 are two fingers of one device.
.subckt track_hold vin vout clk vdd vss
X0 vin__label2xt0 g__label1xt0 vout w__label3xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.5
X1 vout g__label1xt1 vin__label2xt1 w__label3xt1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.5
X2 g clk vss vss__label4xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=1 l=0.5
X3 vout vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Rw0 g g__label1xn0 2.5
Rw1 g__label1xn0 g__label1xt0 120.0
Rw2 g__label1xn0 g__label1xt1 130.0
Rw3 vin vin__label2xt0 10.0
Rw4 vin vin__label2xt1 11.0
Rw5 w w__label3xt0 900.0
Rw6 w__label3xt0 w__label3xt1 850.0
Rw7 vss vss__label4xt0 40.0
C0 g__label1xt0 vss 0.21f
C1 vout w 0.4f
.ends
