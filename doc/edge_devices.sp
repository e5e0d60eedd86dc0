* track_hold edge-stage devices: operating points for the delay hand calculation
* Run from a folder that holds a corner's header.spice and .spiceinit from its stress run:
* ngspice -b edge_devices.sp
.include "header.spice"

* the long devices of the late stages at full bias
Vr1 dr1 0 {vdd}
Xbg_n dr1 g1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2.5 W=0.45 nf=1
Vg1 g1 0 {vdd}
Vr2 dr2 0 0
Xdelay_r dr2 0 sp sp sky130_fd_pr__pfet_g5v0d10v5 L=4 W=1 nf=1
Vsp sp 0 {vdd}

* fast pull-ups and pull-downs at full bias
Xbg_p dp 0 sp sp sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
Vdp dp 0 0
Xpg_on dn sp 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.45 nf=1
Vdn dn 0 {vdd}
Xgate_off dg sp 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1
Vdg dg 0 {vdd}

* mtop_gate in triode, 0.1 V across, gate at 0 and source at vdd
Xtop_gate dt 0 sp sp sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1
Vdt dt 0 {vdd-0.1}

* threshold of mbot_gnd, one 2 um finger at 0.1 V drain
Xbot_gnd db 1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1
Vdb db 0 0.1
V1 1 0 1

.control
op
echo "i_bg_n = $&i(vr1)"
echo "vdsat_bg_n = $&@m.xbg_n.msky130_fd_pr__nfet_g5v0d10v5[vdsat]"
echo "i_delay_r = $&i(vr2)"
echo "vdsat_delay_r = $&@m.xdelay_r.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "i_bg_p = $&i(vdp)"
echo "i_pg_on = $&i(vdn)"
echo "i_gate_off = $&i(vdg)"
echo "i_top_gate = $&i(vdt)"
echo "vth_bot_gnd = $&@m.xbot_gnd.msky130_fd_pr__nfet_g5v0d10v5[vth]"
.endc
.end
