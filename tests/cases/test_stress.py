import argparse
import tomllib

import numpy as np
import pytest

from lodegrid_sizer.measure import MeasureError, devices, plot, stress

BENCH = "* stress fragment\nXdut vin vout clk vdd vss track_hold\n.tran 0.1n 1u 0 0.2n\n"

CELL = """
.subckt track_hold vin vout clk vdd vss
Xmn d g s vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
Xmp d g s vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
Xcap d s sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
C1 a b 1f
.ends track_hold
"""

TIME = np.linspace(0, 1e-6, 1001)


def flat(**nets):
    """Waveforms by net, each a constant level unless given as an array."""
    volts = {net: np.full_like(TIME, level) if np.isscalar(level) else level for net, level in nets.items()}
    volts.setdefault("vss", np.zeros_like(TIME))
    volts.setdefault("vdd", np.full_like(TIME, 3.3))
    return volts


def limit(root, path, row):
    specs = tomllib.loads((root / path).read_text())["spec"]
    return next(spec["max"] for spec in specs if spec["name"] == row)


def one(model, d, g, s, b, path="xdut.xm"):
    return devices.Device(path, "sky130_fd_pr__" + model, dict(d=d, g=g, s=s, b=b), 0.5)


# netlist reading

def test_parasitic_capacitor_is_skipped_and_counted():
    netlist = devices.read(CELL, BENCH)
    assert netlist.count() == (2, 1)
    assert netlist.skipped == {"C": 1}
    assert "xdut.a" not in netlist.nets()

    # 5 V across the parasitic capacitor, 3.3 V at most across a device (nmos gate to body)
    volts = flat(**{"xdut.a": 0.0, "xdut.b": 5.0, "xdut.d": 2.0, "xdut.g": 3.3, "xdut.s": 1.0})
    found = stress.worst(TIME, volts, stress.terminal_pairs(netlist.devices), absolute=True)
    assert found.value == pytest.approx(3.3)
    assert found.where.startswith("xdut.xmn (nfet_g5v0d10v5), gate xdut.g to body vss")


def test_fingers_split_and_swapped_count_once():
    text = """
.subckt track_hold vin vout clk vdd vss
X0 vin gate vout body sky130_fd_pr__nfet_g5v0d10v5 ad=0.35 w=2.5 l=0.5
X1 vout gate vin body sky130_fd_pr__nfet_g5v0d10v5 ad=0.35 w=2.5
+ l=0.5
C7 vout vss 0.3f
.ends
"""
    netlist = devices.read(text, BENCH)
    assert netlist.count() == (1, 0) and netlist.instances == 2
    assert netlist.devices[0].nets == {"d": "vin", "g": "xdut.gate", "s": "vout", "b": "xdut.body"}


def test_hierarchy_names_follow_ngspice():
    text = """
.subckt sub p q
Xmn p q n q sky130_fd_pr__nfet_g5v0d10v5 l=1 w=1
.ends sub
.subckt track_hold vin vout clk vdd vss
Xsub vin inner sub
Xcap inner vss sky130_fd_pr__cap_mim_m3_2 w=5 l=5
.ends track_hold
"""
    netlist = devices.read(text, "Xdut in out ck supply ground track_hold\n")
    mim, mos = sorted(netlist.devices, key=lambda device: device.kind)
    assert mos.path == "xdut.xsub.xmn"
    assert mos.nets == {"d": "in", "g": "xdut.inner", "s": "xdut.xsub.n", "b": "xdut.inner"}
    assert mim.nets == {"top": "xdut.inner", "bottom": "ground"}


def test_undefined_subcircuit_fails():
    text = ".subckt track_hold vin vout clk vdd vss\nXa vin vout nokit_cell\n.ends\n"
    with pytest.raises(MeasureError, match="nokit_cell"):
        devices.read(text, BENCH)


def test_device_count_differing_from_schematic_fails(tmp_path, monkeypatch):
    extra = CELL.replace("C1 a b 1f", "Xmn2 a g vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1")
    for name, text in (("bench.sp", BENCH), ("netlist.spice", CELL), ("schematic.spice", extra), ("header.spice", "")):
        (tmp_path / name).write_text(text)
    for key, value in (("DIR", tmp_path), ("HEADER", tmp_path / "header.spice"),
                       ("NETLIST", tmp_path / "netlist.spice"), ("VDD", "3.3"), ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    parser = argparse.ArgumentParser()
    stress.add_arguments(parser)
    args = parser.parse_args([str(tmp_path / "bench.sp"), "--schematic", str(tmp_path / "schematic.spice")])
    with pytest.raises(MeasureError, match="2 MOSFETs and 1 MIM.*3 MOSFETs and 1 MIM"):
        args.run(args)
    assert not (tmp_path / "stress.sp").exists()


# terminal stress and junctions

def test_terminal_limit_either_side(root):
    bar = limit(root, "signoff/track_hold.limits.toml", "stress")
    assert bar == 3.63
    for swing, above in ((3.64, True), (3.62, False)):
        found = [devices.Device("xdut.xc", "sky130_fd_pr__cap_mim_m3_1", {"top": "t", "bottom": "vss"})]
        value = stress.worst(TIME, flat(t=swing), stress.terminal_pairs(found), absolute=True).value
        assert (value > bar) is above


def test_junction_limit_either_side_and_polarity(root):
    bar = limit(root, "signoff/track_hold.toml", "junction_forward")
    assert bar == 0.4
    for bias, above in ((0.41, True), (0.39, False)):
        cases = (
            # n+ drain below the grounded substrate
            [one("nfet_g5v0d10v5", "d", "vss", "vss", "vss")], flat(d=-bias),
            # p+ source above its n-well
            [one("pfet_g5v0d10v5", "w", "vdd", "s", "w")], flat(s=1.0 + bias, w=1.0),
            # isolated p-well above the deep n-well
            [one("nfet_g5v0d10v5", "pw", "pw", "pw", "pw")], flat(pw=3.3 + bias),
        )
        for found, volts in zip(cases[::2], cases[1::2]):
            value = stress.worst(TIME, volts, stress.junctions(found, "vss", "vdd"), absolute=False).value
            assert value == pytest.approx(bias) and (value > bar) is above


def test_reverse_bias_does_not_count():
    found = [one("nfet_g5v0d10v5", "d", "vss", "vss", "vss"), one("pfet_g5v0d10v5", "d", "vdd", "vdd", "vdd")]
    value = stress.worst(TIME, flat(d=2.0), stress.junctions(found, "vss", "vdd"), absolute=False).value
    assert value == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", ((4.0, 3.0), (3.0, 4.0)))
def test_worst_pair_and_junction_in_both_orders(first, second):
    found = [one("nfet_g5v0d10v5", "da", "ga", "vss", "vss", "xdut.xa"),
             one("nfet_g5v0d10v5", "db", "gb", "vss", "vss", "xdut.xb")]
    volts = flat(ga=first, gb=second, da=-first / 8, db=-second / 8)
    expected = "xdut.xa" if first > second else "xdut.xb"
    pair = stress.worst(TIME, volts, stress.terminal_pairs(found), absolute=True)
    assert pair.where.startswith(expected) and "gate g" in pair.where
    assert pair.value == pytest.approx(max(first, second) + max(first, second) / 8)
    junction = stress.worst(TIME, volts, stress.junctions(found, "vss", "vdd"), absolute=False)
    assert junction.where.startswith(expected) and junction.value == pytest.approx(max(first, second) / 8)


@pytest.mark.parametrize("levels", ((0.2, 0.7, 0.5), (0.5, 0.2, 0.7), (0.7, 0.5, 0.2)))
def test_junctions_are_listed_largest_first(levels):
    found = [one("nfet_g5v0d10v5", f"d{index}", "vss", "vss", "vss", f"xdut.x{index}") for index in range(3)]
    volts = flat(**{f"d{index}": -level for index, level in enumerate(levels)})
    listed = stress.ranked(TIME, volts, stress.junctions(found, "vss", "vdd"), False, 2)
    assert [extreme.value for extreme in listed] == pytest.approx([0.7, 0.5])
    assert listed[0].where.startswith(f"xdut.x{levels.index(0.7)} (")
    assert listed[1].where.startswith(f"xdut.x{levels.index(0.5)} (")


def test_nothing_to_rank_fails():
    with pytest.raises(MeasureError, match="no MOSFET or MIM"):
        stress.ranked(TIME, flat(), iter(()), True, 3)


def test_worst_instant_is_reported():
    swing = np.where(np.abs(TIME - 300e-9) < 1e-12, 3.8, 1.0)
    found = [devices.Device("xdut.xc", "sky130_fd_pr__cap_mim_m3_1", {"top": "t", "bottom": "vss"})]
    result = stress.worst(TIME, flat(t=swing), stress.terminal_pairs(found), absolute=True)
    assert result.instant == pytest.approx(300e-9) and "300.00 ns" in result.describe()
    assert "=" not in result.describe()


# clock edges

def test_edge_windows_catch_undershoot_after_track_edge():
    # 100 ns clock, track edge at 100 ns; bot dips to -0.6 V 2 ns later and to -0.9 V 20 ns later
    clk = np.where((TIME % 100e-9) < 50e-9, 3.3, 0.0)
    clk[TIME < 10e-9] = 0.0
    bot = np.zeros_like(TIME)
    bot[np.abs(TIME - 102e-9) < 0.5e-9] = -0.6
    bot[np.abs(TIME - 120e-9) < 0.5e-9] = -0.9
    top = np.full_like(TIME, 3.3)
    top[np.abs(TIME - 153e-9) < 0.5e-9] = 3.0
    volts = flat(clk=clk, **{"xdut.bot": bot, "xdut.pg": 1.0, "xdut.gate": 2.0, "xdut.top": top})
    figures = stress.edge_figures(TIME, volts, 3.3, 5e-9, "xdut")
    assert figures["track_min_bot"] == pytest.approx(-0.6)
    assert figures["hold_min_bot"] == pytest.approx(0.0)
    assert figures["hold_top_dip"] == pytest.approx(-0.3)
    assert figures["track_top_dip"] == pytest.approx(0.0)
    assert figures["track_max_top"] == pytest.approx(3.3)


def test_clock_nets_are_found_in_the_netlist():
    nets = ["clk", "vdd", "xdut.trk", "xdut.trk_bg", "xdut.top", "xdut.xswitch_core.trk"]
    assert stress.clock_nets(nets, "xdut") == ["clk", "xdut.trk", "xdut.trk_bg"]


# simulator output

@pytest.mark.parametrize("text", (None, "", "time v(a)\n0 1\n1e-9 oops\n"))
def test_missing_empty_or_garbled_waves_fail(tmp_path, text):
    path = tmp_path / "stress.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError):
        stress.load(path, ["a"], 1e-9)


def test_short_transient_fails(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text("time v(a)\n0 1\n4e-6 1\n")
    with pytest.raises(MeasureError, match="stops"):
        stress.load(path, ["a"], stress.stop_time(".tran 0.1n 8.2u 0 0.2n\n"))
    with pytest.raises(MeasureError, match="Timestep too small"):
        stress.check_log("doAnalyses: TRAN:  Timestep too small; time = 4e-06\n", path)


def test_aborted_ngspice_run_fails(tmp_path):
    deck = tmp_path / "short.sp"
    deck.write_text("* runaway\nB1 0 n I = (time > 1u) ? 1e-3*exp(40*v(n)) : 0\nR1 n 0 1k\n"
                    ".tran 1n 2u 0 2n\n.control\nrun\nwrdata short.txt v(n)\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="exits|Timestep"):
        stress.simulate(tmp_path, deck, tmp_path / "short.log")
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")


def stepped_waves(step_at):
    """clk at 10 MS/s, vin with a 50 mV kick at every track edge and a 1.5 V step in hold."""
    time = np.linspace(0, 1e-6, 20001)
    clk = np.where((time % 100e-9) < 50e-9, 3.3, 0.0)
    vin = 0.9 + 0.05 * ((time % 100e-9) < 1e-9) + 1.5 * (time >= step_at)
    return time, {"clk": clk, "vin": vin}


@pytest.mark.parametrize("step_at, track", [(560e-9, 600e-9), (260e-9, 300e-9)])
def test_plot_finds_the_step_not_the_kicks(step_at, track):
    time, volts = stepped_waves(step_at)
    edges = dict(plot.step_edges(time, volts, 3.3))
    assert edges["track"] == pytest.approx(track, abs=1e-10)
    assert edges["hold"] == pytest.approx(track + 50e-9, abs=1e-10)


def test_plot_without_a_track_edge_after_the_step_fails():
    time, volts = stepped_waves(960e-9)
    volts["clk"] = np.where(time < 955e-9, volts["clk"], 0.0)
    with pytest.raises(MeasureError, match="no track edge after"):
        plot.step_edges(time, volts, 3.3)


def test_stress_plot_is_written(tmp_path):
    time, volts = stepped_waves(560e-9)
    for net in ("xdut.gate", "xdut.top", "xdut.bot", "xdut.pg", "xdut.body", "vout", "xdut.trk"):
        volts[net] = volts["vin"] * 0.5
    pair = stress.Extreme(1.2, 600e-9, "xdut.xm, gate xdut.trk to source xdut.bot", ("xdut.trk", "xdut.bot"))
    png = plot.stress(tmp_path / "stress.png", time, volts, pair, 3.63, 3.3, "tt")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# edge order

ORDER_TIME = np.linspace(0, 399e-9, 399001)


def bump(centre, width, height):
    """A triangle of the given height, centred on an instant."""
    return height * np.clip(1 - np.abs(ORDER_TIME - centre) / width, 0, None)


def track_high(delay):
    """3.3 V in track (from 100 ns to 200 ns of every 200 ns), both edges late by delay."""
    return np.where(((ORDER_TIME - delay) % 200e-9) >= 100e-9, 3.3, 0.0)


def order_waves(edges):
    """Track edges at 100 ns and 300 ns; per edge (undershoot, overshoot, charged, released) in V and ns.

    The gate dips by the undershoot and then ramps through 0.7 vdd at the charged instant; top
    overshoots vdd while bot is held; bot rises through 0.1 V at the released instant and lifts
    top with it.
    """
    gate = np.zeros_like(ORDER_TIME)
    top = np.full_like(ORDER_TIME, 3.3)
    bot = np.zeros_like(ORDER_TIME)
    tracking = np.zeros_like(ORDER_TIME, dtype=bool)
    for start, (under, over, charged, released) in zip((100e-9, 300e-9), edges):
        # the gate and pg leave their track levels 50 ps after the hold edge
        inside = (ORDER_TIME >= start) & (ORDER_TIME < start + 100.05e-9)
        tracking |= inside
        gate -= bump(start + 0.2e-9, 0.1e-9, under)
        ramp = np.clip(0.7 * 3.3 * (ORDER_TIME - start - 0.5e-9) / ((charged - 0.5) * 1e-9), 0, 3.1)
        gate += ramp * inside
        top += bump(start + 0.3e-9, 0.1e-9, over)
        lift = np.clip((ORDER_TIME - start - released * 1e-9) / 1e-9 + 0.1, 0, 1) * inside
        bot += lift
        top += lift
        # an overshoot of top after bot has left ground is not coupling
        top += bump(start + (released + 0.5) * 1e-9, 0.1e-9, 0.5)
    # pg follows bot in track and top in hold
    pg = np.where(tracking, bot, top)
    return {"clk": track_high(0.0), "vdd": np.full_like(ORDER_TIME, 3.3), "vss": np.zeros_like(ORDER_TIME),
            "xdut.gate": gate, "xdut.top": top, "xdut.bot": bot, "xdut.pg": pg,
            "xdut.trk_b": 3.3 - track_high(0.1e-9), "xdut.trk_bg": 3.3 - track_high(0.2e-9)}


@pytest.mark.parametrize("first, second", (((0.05, 0.03), (0.02, 0.07)), ((0.02, 0.07), (0.05, 0.03))))
def test_coupling_is_undershoot_plus_overshoot_at_the_worse_edge(first, second):
    volts = order_waves(((*first, 1.0, 2.0), (*second, 1.0, 2.0)))
    records = stress.track_edges(ORDER_TIME, volts, 3.3, 5e-9, "xdut")
    assert [r["undershoot"] + r["overshoot"] for r in records] == pytest.approx([sum(first), sum(second)], abs=1e-4)
    figures = stress.edge_order(ORDER_TIME, volts, 3.3, 5e-9, "xdut")
    assert figures["track_coupling_v"] == pytest.approx(0.09, abs=1e-4)


def test_gate_above_ground_and_top_below_vdd_add_nothing():
    volts = order_waves(((0.0, 0.0, 1.0, 2.0), (0.0, 0.0, 1.0, 2.0)))
    volts["xdut.gate"] = volts["xdut.gate"] + 0.2
    volts["xdut.top"] = volts["xdut.top"] - 0.2
    assert stress.edge_order(ORDER_TIME, volts, 3.3, 5e-9, "xdut")["track_coupling_v"] == 0.0


@pytest.mark.parametrize("first, second", (((1.0, 1.5), (1.2, 1.1)), ((1.2, 1.1), (1.0, 1.5))))
def test_release_margin_is_the_least_over_edges(first, second):
    volts = order_waves(((0, 0, *first), (0, 0, *second)))
    figures = stress.edge_order(ORDER_TIME, volts, 3.3, 5e-9, "xdut")
    assert figures["track_release_margin_ns"] == pytest.approx(-0.1, abs=2e-3)
    assert figures["track_gate_ns"] == pytest.approx(1.2, abs=2e-3)
    assert figures["track_release_ns"] == pytest.approx(1.1, abs=2e-3)


def own_row(root, row):
    specs = tomllib.loads((root / "signoff/track_hold.toml").read_text())["spec"]
    return next(spec for spec in specs if spec["name"] == row)


def test_edge_rows_either_side(root):
    coupling = own_row(root, "track_coupling")["max"]
    release = own_row(root, "bot_release")["min"]
    order = own_row(root, "hold_edge_order")["min"]
    assert (coupling, release, order) == (0.1, 0.0, 0.0)
    for under, above in ((0.0505, True), (0.0495, False)):
        volts = order_waves(((under, 0.05, 1.0, 2.0), (0.0, 0.0, 1.0, 2.0)))
        value = stress.edge_order(ORDER_TIME, volts, 3.3, 5e-9, "xdut")["track_coupling_v"]
        assert (value > coupling) is above
    for released, below in ((1.99, True), (2.01, False)):
        volts = order_waves(((0, 0, 2.0, released), (0, 0, 1.0, 2.0)))
        value = stress.edge_order(ORDER_TIME, volts, 3.3, 5e-9, "xdut")["track_release_margin_ns"]
        assert (value < release) is below


@pytest.mark.parametrize("shift, below", ((-0.12e-9, True), (-0.08e-9, False)))
def test_hold_lag_either_side(shift, below):
    volts = order_waves(((0, 0, 1.0, 2.0), (0, 0, 1.0, 2.0)))
    # trk_b rises 0.1 ns after the hold edge at 200 ns; trk_bg 0.1 ns after trk_b, moved by shift
    volts["xdut.trk_bg"] = 3.3 - track_high(0.2e-9 + shift)
    lag = stress.edge_order(ORDER_TIME, volts, 3.3, 5e-9, "xdut")["hold_bg_lag_ns"]
    assert lag == pytest.approx(0.1 + shift * 1e9, abs=1e-3)
    assert (lag < 0) is below


def test_clock_delays_by_hand():
    volts = order_waves(((0, 0, 1.0, 2.0), (0, 0, 1.0, 2.0)))
    delays = stress.clock_delays(ORDER_TIME, volts, 3.3, 5e-9, "xdut.trk_bg")
    assert delays["track"] == pytest.approx(0.2e-9, abs=2e-12)
    assert delays["hold"] == pytest.approx(0.2e-9, abs=2e-12)


@pytest.mark.parametrize("fault", ("gate", "bot", "trk_bg", "short", "still"))
def test_edge_order_that_cannot_be_decided_fails(fault):
    volts = order_waves(((0, 0, 1.0, 2.0), (0, 0, 1.0, 2.0)))
    time = ORDER_TIME
    if fault == "gate":
        volts["xdut.gate"] = np.minimum(volts["xdut.gate"], 2.0)
    elif fault == "bot":
        volts["xdut.bot"] = np.zeros_like(time)
    elif fault == "trk_bg":
        del volts["xdut.trk_bg"]
    elif fault == "short":
        keep = time <= 302e-9
        time, volts = time[keep], {net: values[keep] for net, values in volts.items()}
    with pytest.raises(MeasureError):
        if fault == "still":
            stress.clock_delays(time, dict(volts, **{"xdut.trk": np.full_like(time, 3.3)}), 3.3, 5e-9, "xdut.trk")
        else:
            stress.edge_order(time, volts, 3.3, 5e-9, "xdut")


HOLD_TIME = np.linspace(0, 420e-9, 420001)


def ramp(start, duration, low, high):
    """low before start, then a straight line to high over duration."""
    return low + (high - low) * np.clip((HOLD_TIME - start) / duration, 0, 1)


def hold_waves(edges):
    """Hold edges at 200 ns and 400 ns; per edge (gate delay, pg delay, droop) in ns and V.

    The gate falls from 5 V over 0.5 ns after its delay; bot falls from 2 V and top from
    5 V over 0.3 ns from 0.3 ns, top by the droop more; pg moves from bot to top over
    0.2 ns after its delay.
    """
    clk = np.where((HOLD_TIME % 200e-9) >= 100e-9, 3.3, 0.0)
    gate = np.full_like(HOLD_TIME, 5.0)
    bot = np.full_like(HOLD_TIME, 2.0)
    top = np.full_like(HOLD_TIME, 5.0)
    share = np.zeros_like(HOLD_TIME)
    for edge, (gate_delay, pg_delay, droop) in zip((200e-9, 400e-9), edges):
        phase = (HOLD_TIME >= edge) & (HOLD_TIME < edge + 100e-9)
        gate = np.where(phase, ramp(edge + gate_delay * 1e-9, 0.5e-9, 5.0, 0.0), gate)
        bot = np.where(phase, ramp(edge + 0.3e-9, 0.3e-9, 2.0, 0.0), bot)
        top = np.where(phase, ramp(edge + 0.3e-9, 0.3e-9, 5.0, 3.0 - droop), top)
        share = np.where(phase, ramp(edge + pg_delay * 1e-9, 0.2e-9, 0.0, 1.0), share)
    pg = bot + (top - bot) * share
    return {"clk": clk, "xdut.gate": gate, "xdut.bot": bot, "xdut.top": top, "xdut.pg": pg}


@pytest.mark.parametrize("first, second", (((0.1, 0.1, 0.02), (0.2, 0.05, 0.05)),
                                           ((0.2, 0.05, 0.05), (0.1, 0.1, 0.02))))
def test_mtop_gate_lead_and_droop_are_the_worst_over_hold_edges(first, second):
    records = stress.hold_edges(HOLD_TIME, hold_waves((first, second)), 3.3, 5e-9, "xdut")
    lead = min(r["moved"] - r["off"] for r in records) * 1e9
    droop = max(r["droop"] for r in records)
    # by hand: the gate is 0.5 V down 0.05 ns after its delay; top - bot is still 3 V while pg
    # moves, so pg is within 0.8 V of top 0.2 * (1 - 0.8 / 3) ns after its delay
    assert lead == pytest.approx((0.1 + 0.05) - (0.1 + 0.2 * (1 - 0.8 / 3)), abs=2e-3)
    assert droop == pytest.approx(0.05, abs=1e-4)


def test_hold_edge_that_cannot_be_decided_fails():
    volts = hold_waves(((0.1, 0.1, 0.0), (0.1, 0.1, 0.0)))
    volts["xdut.pg"] = np.full_like(HOLD_TIME, 2.0)
    with pytest.raises(MeasureError, match="pg does not reach top"):
        stress.hold_edges(HOLD_TIME, volts, 3.3, 5e-9, "xdut")
