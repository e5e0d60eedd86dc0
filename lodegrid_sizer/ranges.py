"""Feasible ranges of a design's genes, from the gm/ID tables and the kit's model bins.

Each rule of the block's rows and edges asks something of one device's strength: a
triode conductance, a drain current, a gate capacitance or a MIM capacitance. Every
rule is evaluated at each table corner at both ends of the supply range and both
passive corners, with every other searched size at the end of its range that loosens
the rule, and the bound is the least or greatest grid count that meets it, found by a
scan of the range with the tables looked up at each size. Bounds that depend on each other
are taken again until none moves.
"""

from dataclasses import dataclass, field
import math
from pathlib import Path
import tomllib

from . import config as configuration, design as design_mod, grid, kit
from .tables import plot as table_plot, table

BOLTZMANN = 1.380649e-23
# triode conductance is read as ID / VDS at this VDS
TRIODE_VDS = 0.05
# the bot_release row's level: the gate has charged to 0.7 vdd
GATE_CHARGED = 0.7
MAX_PASSES = 20
PASSIVES = ("low", "high")

NFETS = ("nfet_g5v0d10v5", "nfet_05v0_nvt")
PFETS = ("pfet_g5v0d10v5",)
MIMS = ("cap_mim_m3_1",)

# role: (kinds it may be, genes the search varies)
ROLES = {
    "main_switch": (NFETS, ("w", "l")),
    "hold_cap": (MIMS, ("side",)),
    "boost_cap": (MIMS, ("side",)),
    "bot_lift": (NFETS, ("w", "l")),
    "gate_cascode": (NFETS, ("w",)),
    "gate_pulldown": (NFETS, ("w",)),
    "body_follow": (NFETS, ("w", "l")),
    "body_ground": (NFETS, ("w",)),
    "top_charge": (PFETS, ("w",)),
    "top_pass": (PFETS, ()),
    "pg_top": (PFETS, ("w",)),
    "bot_ground": (NFETS, ("w",)),
    "bg_release": (NFETS, ("l",)),
    "bd_delay": (PFETS, ("l",)),
}

# rule: (the roles it reads, whether it is applied). A rule is applied only where it is a
# projection: its estimates err toward a looser bound. The others need an upper estimate
# of a capacitance that the tables do not hold (junction and wiring), or rest on an
# equilibrium the edge never reaches, so they are evaluated and reported, never applied.
RULES = {
    "track_tau": (("main_switch", "hold_cap"), True),
    "pedestal_width": (("main_switch", "hold_cap"), True),
    "kt_over_c": (("hold_cap",), True),
    "mim_area": ((), True),
    "junction_dip": (("main_switch", "boost_cap"), True),
    "track_drive": (("main_switch", "hold_cap", "boost_cap"), True),
    "stress_boost": (("main_switch", "boost_cap"), False),
    "boost_load": (("main_switch", "boost_cap"), True),
    "bot_settle": (("main_switch", "bot_lift"), True),
    "bot_ahead": (("main_switch", "hold_cap", "bot_lift"), False),
    "gate_slew": (("main_switch", "gate_pulldown", "gate_cascode"), True),
    "mid_follow": (("main_switch", "gate_pulldown", "gate_cascode"), False),
    "body_settle": (("main_switch", "body_follow", "body_ground"), True),
    "body_ahead": (("main_switch", "hold_cap", "body_follow"), False),
    "bg_release": (("main_switch", "bot_ground", "bg_release", "top_pass"), False),
    "bg_track_time": (("main_switch", "bot_ground", "bg_release", "bot_lift"), True),
    "bd_after_off": (("main_switch", "body_ground", "bd_delay", "gate_pulldown", "gate_cascode"), False),
    "bd_hold_time": (("main_switch", "body_ground", "bd_delay"), True),
    "top_recharge": (("boost_cap", "top_charge"), True),
    "pg_top_off": (("pg_top",), True),
    "bot_ground_hold": (("boost_cap", "bot_ground"), True),
}

# first-order figures of the rules that the design file states under [ranges]
FIGURES = {
    "track_tau": "s",
    "pedestal_per_width": "mV per um per pF",
    "gate_slew": "V/s",
    "load": "F",
    "amplitude": "V",
    "period": "s",
    "phase_time_constants": "time constants",
    "overlap": "F per um of width on each side of the gate",
}

# the rows of the configuration that the rules read, and the bound each one has
ROWS = {"stress": "max", "junction_forward": "max", "pedestal": "max", "snr": "min", "area": "max"}


class RangeError(ValueError):
    """A design file, table or rule whose ranges cannot be taken."""


@dataclass(frozen=True)
class Point:
    corner: str
    process: str
    temp: float
    vdd: float
    passives: str
    name: str


@dataclass
class End:
    count: int
    rule: str
    point: str = ""
    figure: str = ""


@dataclass
class Range:
    device: str
    gene: str
    low: End
    high: End
    searched: bool

    @property
    def empty(self):
        return self.low.count > self.high.count


@dataclass
class Setup:
    """What the rules read: the design, its sizing, the tables, the points, figures and limits."""

    design: object
    genes: dict
    tables: object
    points: list
    figures: dict
    limits: dict
    roles: dict


@dataclass
class Result:
    ranges: dict
    notes: dict = field(default_factory=dict)
    # (rule, device, gene, side): End that an advisory rule would set
    advice: dict = field(default_factory=dict)
    passes: int = 0


# design file

def read_roles(design):
    """[ranges.roles] and the figures of [ranges]; a missing or wrong role is refused."""
    path = design.path
    section = design.ranges
    if not isinstance(section, dict) or not section:
        raise RangeError(f"design file {path} has no [ranges] section")
    roles = section.get("roles")
    if not isinstance(roles, dict):
        raise RangeError(f"design file {path} has no [ranges.roles] table")
    unknown = sorted(set(roles) - set(ROLES))
    if unknown:
        raise RangeError(f"design file {path}: [ranges.roles] names unknown roles {unknown}; "
                         f"the rules know {', '.join(ROLES)}")
    missing = [role for role in ROLES if role not in roles]
    if missing:
        needing = sorted({rule for rule, (needs, _) in RULES.items() for role in missing if role in needs})
        raise RangeError(f"design file {path}: [ranges.roles] has no {', '.join(missing)}, "
                         f"which the rules {', '.join(needing)} need")
    for role, name in roles.items():
        if name not in design.devices:
            raise RangeError(f"design file {path}: role {role} names {name!r}, which is no device of it")
        kinds = ROLES[role][0]
        if design.devices[name].kind not in kinds:
            raise RangeError(f"design file {path}: role {role} needs a device of kind {' or '.join(kinds)}, "
                             f"and {name} is {design.devices[name].kind}")
    doubled = sorted({name for name in roles.values() if list(roles.values()).count(name) > 1})
    if doubled:
        raise RangeError(f"design file {path}: {', '.join(doubled)} has more than one role")

    figures = {}
    for key, unit in FIGURES.items():
        value = section.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise RangeError(f"design file {path}: [ranges] {key} must be a positive number in {unit}, "
                             f"not {value!r}")
        figures[key] = float(value)
    span = section.get("input")
    if (not isinstance(span, list) or len(span) != 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in span)
            or not 0 <= span[0] < span[1]):
        raise RangeError(f"design file {path}: [ranges] input must be [low, high] in V, not {span!r}")
    figures["input_low"], figures["input_high"] = float(span[0]), float(span[1])
    extra = sorted(set(section) - set(FIGURES) - {"roles", "input"})
    if extra:
        raise RangeError(f"design file {path}: [ranges] has unknown keys {extra}")
    return dict(roles), figures


def read_limits(config, root):
    """The limits of the rows the rules read, from the resolved configuration."""
    try:
        found = configuration.specs(configuration.load(config, root))
    except configuration.ConfigError as error:
        raise RangeError(f"configuration {config}: {error}") from None
    limits = {}
    for row, bound in ROWS.items():
        if row not in found or bound not in found[row]:
            raise RangeError(f"configuration {config} has no row {row} with a {bound} limit")
        limits[row] = float(found[row][bound])
    return limits


def make_points(config, root):
    """Each table corner at both ends of the supply range and both passive corners.

    The tables hold the corners of the locked limits file, the innermost file that
    the configuration includes.
    """
    try:
        files = configuration.load(config, root)
        known = configuration.corners(files)
        tabled = configuration.corners(files[-1:])
    except configuration.ConfigError as error:
        raise RangeError(f"configuration {config}: {error}") from None
    supplies = (min(corner.vdd for corner in known), max(corner.vdd for corner in known))
    points = []
    for corner in tabled:
        for vdd in supplies:
            for passives in PASSIVES:
                name = f"{corner.name}_{vdd:.3f}".replace(".", "v") + f"_{passives}"
                for other in known:
                    if (other.process == corner.process and other.temp == corner.temp
                            and math.isclose(other.vdd, vdd, abs_tol=1e-6) and other.cap == passives):
                        name = other.name
                points.append(Point(corner.name, corner.process, corner.temp, vdd, passives, name))
    return points


# the engine

class Engine:
    """Ranges of one design, narrowed rule by rule."""

    def __init__(self, setup, ranges=None, mode="derive"):
        """mode: derive narrows by the applied rules, advise records where the others would
        move a bound, and check records every rule that a sizing (ranges of one value) misses."""
        self.setup = setup
        self.design = setup.design
        self.mode = mode
        self.notes = {}
        self.misses = []
        self.advice = {}
        self.changed = False
        self.ranges = ranges if ranges is not None else self._start()
        device = self.device
        self.gate_net = device("main_switch").nets["g"]
        self.body_net = device("main_switch").nets["b"]
        self.top_net = device("boost_cap").nets["top"]
        self.bot_net = device("boost_cap").nets["bottom"]
        self.pg_net = device("pg_top").nets["d"]
        self.bg_net = device("bot_ground").nets["g"]
        self.bd_net = device("body_ground").nets["g"]
        if device("bg_release").nets["d"] != self.bg_net:
            raise RangeError(f"bg_release ({device('bg_release').name}) must drive {self.bg_net}, "
                             "the gate net of bot_ground")

    def device(self, role):
        return self.design.devices[self.setup.roles[role]]

    def _start(self):
        """Every gene at the kit's bins and the tables' span, or at its sizing value if not searched."""
        searched = {(self.setup.roles[role], gene) for role, (_, genes) in ROLES.items() for gene in genes}
        ranges = {}
        for name, device in self.design.devices.items():
            for gene in device.gene_names:
                value = self.setup.genes[name][gene]
                if (name, gene) not in searched:
                    ranges[(name, gene)] = Range(name, gene, End(value, "fixed"), End(value, "fixed"), False)
                    continue
                low, high, low_rule, high_rule = self._span(device, gene)
                ranges[(name, gene)] = Range(name, gene, End(low, low_rule), End(high, high_rule), True)
        return ranges

    def _span(self, device, gene):
        kit_low, kit_high, table_low, table_high = self.spans(device, gene)
        low, low_rule = (kit_low, "kit") if kit_low >= table_low else (table_low, "tables")
        high, high_rule = (kit_high, "kit") if kit_high <= table_high else (table_high, "tables")
        return low, high, low_rule, high_rule

    def spans(self, device, gene):
        """(kit low, kit high, tables low, tables high) in grid counts of one gene."""
        if gene == "side":
            low, high = grid.round_inward(grid.MIM_MIN_SIDE_UM, grid.MIM_MAX_SIDE_UM)
            return low, high, low, high
        axis = {"w": "width", "l": "length"}[gene]
        kit_low, kit_high = grid.round_inward(0, 1e6, device.kind, axis)
        grids = [self.setup.tables.get(device.kind, point.corner).grids[axis] for point in self.setup.points]
        table_low = max(grid.to_count(round(float(g[0]), 6)) for g in grids)
        table_high = min(grid.to_count(round(float(g[-1]), 6)) for g in grids)
        return kit_low, kit_high, table_low, table_high

    # sizes at the ends of their ranges

    def count(self, name, gene, end):
        entry = self.ranges[(name, gene)]
        return entry.low.count if end == "low" else entry.high.count

    def mos(self, device, w_end, l_end):
        """(finger width, length, fingers) in um of a transistor at the given ends of its ranges."""
        name = device.name
        return (grid.to_um(self.count(name, "w", w_end)), grid.to_um(self.count(name, "l", l_end)),
                self.count(name, "nf", "low"))

    def lookup(self, point, device, quantity, size, vgs, vds, vsb):
        width, length, fingers = size
        entry = self.setup.tables.get(device.kind, point.corner)
        try:
            return entry.lookup(quantity, length, width, vgs, vds, vsb)
        except table.TableError as error:
            raise RangeError(f"{device.name} at {point.name}: {error}") from None

    def current(self, point, device, size, vgs, vds, vsb=0.0):
        """Drain current in A of all fingers, looked up as one finger; PMOS biases are magnitudes."""
        return self.lookup(point, device, "id", size, vgs, vds, vsb) * size[0] * size[2]

    def conductance(self, point, device, size, vgs, vsb=0.0):
        """Triode conductance in S, ID / VDS at 50 mV."""
        return self.current(point, device, size, vgs, TRIODE_VDS, vsb) / TRIODE_VDS

    def gate_capacitance(self, point, device, size, on):
        """Gate capacitance in F, on (VGS = vdd) or off (VGS = 0): the table's intrinsic cgg
        and the stated overlap on both sides of the gate."""
        vgs = point.vdd if on else 0.0
        per_um = self.lookup(point, device, "cgg", size, vgs, TRIODE_VDS, 0.0) + 2 * self.setup.figures["overlap"]
        return per_um * size[0] * size[2]

    def threshold(self, point, device, end):
        return self.lookup(point, device, "vth", self.mos(device, end, end), point.vdd, TRIODE_VDS, 0.0)

    def mim(self, point, device, end):
        return kit.mim_capacitance(grid.to_um(self.count(device.name, "side", end)), point.passives)

    def island(self, point, end, skip=None):
        """C_gate: the gate capacitance on the boosted gate net, as it sits in track.

        The NMOS there conduct (VGS = vdd) and the PMOS are off (VSG = 0).
        """
        total = 0.0
        for device in self.design.devices.values():
            if device.is_mos and device.nets["g"] == self.gate_net and device.name != skip:
                total += self.gate_capacitance(point, device, self.mos(device, end, end), device.kind in NFETS)
        return total

    def on_net(self, point, net, end):
        """MIM capacitance and gate capacitance on a net, both states of the gates.

        The low end takes the smaller of on and off, the high end the larger.
        """
        pick = min if end == "low" else max
        total = 0.0
        for device in self.design.devices.values():
            if not device.is_mos and net in device.nets.values():
                total += self.mim(point, device, end)
            elif device.is_mos and device.nets["g"] == net:
                size = self.mos(device, end, end)
                total += pick(self.gate_capacitance(point, device, size, True),
                              self.gate_capacitance(point, device, size, False))
        return total

    def k_min(self, point):
        return 1 - self.setup.limits["junction_forward"] / point.vdd

    def phase_time_constants(self):
        return self.setup.figures["phase_time_constants"]

    # narrowing

    def _narrow(self, name, gene, side, count, rule, point, figure):
        entry = self.ranges[(name, gene)]
        end = entry.low if side == "low" else entry.high
        tighter = count > end.count if side == "low" else count < end.count
        if self.mode == "check":
            if tighter:
                self.misses.append((rule, point.name if point else "", name, gene, figure))
            return
        if self.mode == "advise":
            key = (rule, name, gene, side)
            known = self.advice.get(key)
            if tighter and (known is None or (count > known.count if side == "low" else count < known.count)):
                self.advice[key] = End(count, rule, point.name if point else "", figure)
            return
        if tighter:
            end.count, end.rule, end.point, end.figure = count, rule, point.name if point else "", figure
            self.changed = True
            if entry.empty:
                raise RangeError(
                    f"{name}.{gene} has an empty range: {entry.low.rule} at {entry.low.point or '-'} sets its "
                    f"lower end to {entry.low.count} ({entry.low.figure}), and {entry.high.rule} at "
                    f"{entry.high.point or '-'} its upper end to {entry.high.count} ({entry.high.figure})")

    @staticmethod
    def _least(low, high, ok):
        """The least count in low..high where ok holds; None if none does.

        A scan, not a bisection: a device's strength need not rise across a model-bin
        edge (a PMOS in saturation drops 8 % from 0.95 um to 1 um fingers at ss_hot).
        """
        return next((count for count in range(low, high + 1) if ok(count)), None)

    @staticmethod
    def _greatest(low, high, ok):
        """The greatest count in low..high where ok holds; None if none does."""
        return next((count for count in range(high, low - 1, -1) if ok(count)), None)

    def require(self, rule, point, device, strength, bound, limit, figure, rises_with_length=False):
        """Narrow a transistor's width and length so that strength(size) is >= or <= limit.

        strength rises with width, and falls with length unless rises_with_length.
        A gene that is not searched is a range of one value, so a requirement that no
        size in the range meets empties the range, searched or not.
        """
        name = device.name
        at_least = bound == ">="

        def meets(size):
            value = strength(size)
            return value >= limit if at_least else value <= limit

        w_low, w_high = self.count(name, "w", "low"), self.count(name, "w", "high")
        l_low, l_high = self.count(name, "l", "low"), self.count(name, "l", "high")
        fingers = self.count(name, "nf", "low")

        def size(w, l):
            return grid.to_um(w), grid.to_um(l), fingers

        # the other gene at the end that loosens the requirement most
        loose_l = (l_high if rises_with_length else l_low) if at_least else (l_low if rises_with_length else l_high)
        loose_w = w_high if at_least else w_low
        if at_least:
            found = self._least(w_low, w_high, lambda w: meets(size(w, loose_l)))
            self._narrow(name, "w", "low", w_high + 1 if found is None else found, rule, point, figure)
        else:
            found = self._greatest(w_low, w_high, lambda w: meets(size(w, loose_l)))
            self._narrow(name, "w", "high", w_low - 1 if found is None else found, rule, point, figure)

        # a longer device helps a requirement that rises with length and is a least, or the reverse
        if rises_with_length == at_least:
            found = self._least(l_low, l_high, lambda l: meets(size(loose_w, l)))
            self._narrow(name, "l", "low", l_high + 1 if found is None else found, rule, point, figure)
        else:
            found = self._greatest(l_low, l_high, lambda l: meets(size(loose_w, l)))
            self._narrow(name, "l", "high", l_low - 1 if found is None else found, rule, point, figure)

    def require_mim(self, rule, point, device, bound, limit, figure):
        """Narrow a MIM capacitor's side so that its capacitance is >= or <= limit (F)."""
        name = device.name
        low, high = self.count(name, "side", "low"), self.count(name, "side", "high")

        def capacitance(count):
            return kit.mim_capacitance(grid.to_um(count), point.passives)

        if bound == ">=":
            found = self._least(low, high, lambda c: capacitance(c) >= limit)
            self._narrow(name, "side", "low", high + 1 if found is None else found, rule, point, figure)
        else:
            found = self._greatest(low, high, lambda c: capacitance(c) <= limit)
            self._narrow(name, "side", "high", low - 1 if found is None else found, rule, point, figure)

    def require_size(self, rule, point, name, gene, most_um, figure):
        """An upper bound in um on one gene (a total width takes it over the finger count)."""
        scale = self.count(name, "nf", "low") if gene == "w" else 1
        count = math.floor(most_um / scale * 1000 / grid.PITCH_NM + 1e-9)
        self._narrow(name, gene, "high", count, rule, point, figure)

    # the rules

    def _held_low(self, point):
        """The least capacitance on vout: the hold capacitor at its smallest side and the load."""
        return self.mim(point, self.device("hold_cap"), "low") + self.setup.figures["load"]

    def run(self, point):
        for rule, (_, applied) in RULES.items():
            if self.mode == "check" or applied == (self.mode == "derive"):
                getattr(self, "rule_" + rule)(point)

    def rule_track_tau(self, point):
        switch = self.device("main_switch")
        limit = self._held_low(point) / self.setup.figures["track_tau"]
        self.require("track_tau", point, switch, lambda s: self.conductance(point, switch, s, point.vdd),
                     ">=", limit, f"G >= {limit * 1e3:.4g} mS")

    def rule_pedestal_width(self, point):
        switch, hold = self.device("main_switch"), self.device("hold_cap")
        figures, spread = self.setup.figures, self.setup.limits["pedestal"]
        held = (self.mim(point, hold, "high") + figures["load"]) * 1e12
        most = spread * held / figures["pedestal_per_width"]
        self.require_size("pedestal_width", point, switch.name, "w", most, f"total W <= {most:.4g} um")
        width = grid.to_um(self.count(switch.name, "w", "low")) * self.count(switch.name, "nf", "low")
        least = figures["pedestal_per_width"] * width / spread * 1e-12 - figures["load"]
        self.require_mim("pedestal_width", point, hold, ">=", least, f"C >= {least * 1e12:.4g} pF")

    def rule_kt_over_c(self, point):
        hold = self.device("hold_cap")
        noise = self.setup.figures["amplitude"] / math.sqrt(2) * 10 ** (-self.setup.limits["snr"] / 20)
        least = BOLTZMANN * (point.temp + 273.15) / noise ** 2 - self.setup.figures["load"]
        self.require_mim("kt_over_c", point, hold, ">=", least, f"C >= {least * 1e12:.4g} pF")

    def rule_mim_area(self, point):
        mims = [d for d in self.design.devices.values() if not d.is_mos]
        for device in mims:
            others = sum(grid.to_um(self.count(d.name, "side", "low")) ** 2 for d in mims if d is not device)
            room = self.setup.limits["area"] - others
            if room <= 0:
                raise RangeError(f"the MIM capacitors at their smallest sides take {others:.0f} um2, "
                                 f"more than the area row's {self.setup.limits['area']:g} um2")
            most = math.sqrt(room)
            self.require_size("mim_area", None, device.name, "side", most, f"side <= {most:.4g} um")

    def _boost_for(self, point, k, end):
        """The boost capacitance that gives ratio k with the gate net at one end of its sizes."""
        return self.island(point, end) * k / (1 - k)

    def rule_junction_dip(self, point):
        k = self.k_min(point)
        least = self._boost_for(point, k, "low")
        self.require_mim("junction_dip", point, self.device("boost_cap"), ">=", least,
                         f"C >= {least * 1e12:.4g} pF for k >= {k:.4f}")

    def rule_track_drive(self, point):
        switch = self.device("main_switch")
        need = self._held_low(point) / self.setup.figures["track_tau"]
        size = self.mos(switch, "high", "low")
        entry = self.setup.tables.get(switch.kind, point.corner)
        vgs_grid = entry.grids["vgs"]
        drive = None
        for vgs in vgs_grid[vgs_grid <= point.vdd + 1e-9]:
            if self.conductance(point, switch, size, float(vgs)) >= need:
                drive = float(vgs)
                break
        if drive is None:
            # track_tau empties the switch's range at this point
            return
        k = drive / point.vdd
        least = self._boost_for(point, k, "low")
        self.require_mim("track_drive", point, self.device("boost_cap"), ">=", least,
                         f"C >= {least * 1e12:.4g} pF for k >= {k:.4f}")

    def rule_stress_boost(self, point):
        k = self.setup.limits["stress"] / point.vdd
        if k >= 1:
            self.notes["stress_boost"] = (f"no bound: k vdd < {point.vdd:g} V meets {self.setup.limits['stress']:g} V "
                                          "for every k below 1")
            return
        most = self._boost_for(point, k, "high")
        self.require_mim("stress_boost", point, self.device("boost_cap"), "<=", most,
                         f"C <= {most * 1e12:.4g} pF for k <= {k:.4f}")

    def rule_boost_load(self, point):
        k = self.k_min(point)
        boost = self.mim(point, self.device("boost_cap"), "high")
        for device in self.design.devices.values():
            if not (device.is_mos and device.nets["g"] == self.gate_net):
                continue
            most = boost * (1 - k) / k - self.island(point, "low", skip=device.name)
            on = device.kind in NFETS
            self.require("boost_load", point, device,
                         lambda s, d=device, o=on: self.gate_capacitance(point, d, s, o),
                         "<=", most, f"C_gate share <= {most * 1e15:.4g} fF", rises_with_length=True)

    def _track_tau_low(self, point):
        """The least track time constant: widest, shortest switch and smallest hold capacitor."""
        switch = self.device("main_switch")
        drive = self.conductance(point, switch, self.mos(switch, "high", "low"), point.vdd)
        return self._held_low(point) / drive

    @staticmethod
    def lead_ratio(margin, step):
        """The least tau_lead / tau_vout for which step (x - x^(1/r)) stays within margin.

        A node that starts at 0 with time constant tau_lead runs ahead of vout, which
        starts at 0 with tau_vout, by step (x - x^(1/r)) at x = exp(-t / tau_vout).
        """
        if margin >= step:
            return 0.0

        def lead(r):
            x = r ** (r / (1 - r))
            return step * (x - x ** (1 / r))

        low, high = 1e-9, 1 - 1e-9
        for _ in range(100):
            middle = (low + high) / 2
            if lead(middle) > margin:
                low = middle
            else:
                high = middle
        return high

    def rule_bot_settle(self, point):
        self._phase_rule("bot_settle", point, "bot_lift", self.island(point, "low"))

    def rule_bot_ahead(self, point):
        lift = self.device("bot_lift")
        margin = self.setup.limits["stress"] - self.k_min(point) * point.vdd
        ratio = self.lead_ratio(margin, self.setup.figures["input_high"])
        if ratio <= 0:
            self.notes["bot_ahead"] = f"no bound: a margin of {margin:.3f} V holds any lead"
            return
        most = self.island(point, "high") / (ratio * self._track_tau_low(point))
        self.require("bot_ahead", point, lift, lambda s: self.conductance(point, lift, s, point.vdd),
                     "<=", most, f"G <= {most * 1e3:.4g} mS (tau_b / tau_v >= {ratio:.3f})")

    def _pull_current(self, point, device, end):
        return self.current(point, device, self.mos(device, end, "low" if end == "high" else "high"),
                            point.vdd, point.vdd)

    def rule_gate_slew(self, point):
        least = self.island(point, "low") * self.setup.figures["gate_slew"]
        for role in ("gate_pulldown", "gate_cascode"):
            device = self.device(role)
            self.require("gate_slew", point, device,
                         lambda s, d=device: self.current(point, d, s, point.vdd, point.vdd),
                         ">=", least, f"I >= {least * 1e6:.4g} uA")

    def rule_mid_follow(self, point):
        pulldown, cascode = self.device("gate_pulldown"), self.device("gate_cascode")
        stress = self.setup.limits["stress"]
        mid = self.setup.figures["input_high"] + self.k_min(point) * point.vdd - stress
        if mid <= 0:
            self.notes["mid_follow"] = f"no bound: mid may fall to 0 V at {point.name}"
            return

        # the cascode's VDS, gate - mid, sits at the stress limit, past the tables' 3.5 V
        drain = min(stress, float(self.setup.tables.get(cascode.kind, point.corner).grids["vds"][-1]))

        def carried(device, size):
            return self.current(point, device, size, point.vdd - mid, drain)

        def drawn(device, size):
            return self.current(point, device, size, point.vdd, mid)

        least = drawn(pulldown, self.mos(pulldown, "low", "high"))
        self.require("mid_follow", point, cascode, lambda s: carried(cascode, s), ">=", least,
                     f"I(VGS = {point.vdd - mid:.3f} V) >= {least * 1e6:.4g} uA")
        most = carried(cascode, self.mos(cascode, "high", "low"))
        self.require("mid_follow", point, pulldown, lambda s: drawn(pulldown, s), "<=", most,
                     f"I(VDS = {mid:.3f} V) <= {most * 1e6:.4g} uA")

    def rule_body_settle(self, point):
        body = self.on_net(point, self.body_net, "low")
        for role in ("body_follow", "body_ground"):
            self._phase_rule("body_settle", point, role, body)

    def rule_body_ahead(self, point):
        follow = self.device("body_follow")
        ratio = self.lead_ratio(self.setup.limits["junction_forward"], self.setup.figures["input_high"])
        if ratio <= 0:
            self.notes["body_ahead"] = "no bound"
            return
        most = self.on_net(point, self.body_net, "high") / (ratio * self._track_tau_low(point))
        self.require("body_ahead", point, follow, lambda s: self.conductance(point, follow, s, point.vdd),
                     "<=", most, f"G <= {most * 1e6:.4g} uS (tau_body / tau_v >= {ratio:.3f})")

    def rule_bg_release(self, point):
        release, ground, passer = self.device("bg_release"), self.device("bot_ground"), self.device("top_pass")
        threshold = self.threshold(point, ground, "low")
        passing = self.conductance(point, passer, self.mos(passer, "high", "low"), point.vdd)
        charge = math.log(1 / (1 - GATE_CHARGED)) * self.island(point, "low") / passing
        most = self.on_net(point, self.bg_net, "high") * (point.vdd - threshold) / charge
        self.require("bg_release", point, release,
                     lambda s: self.current(point, release, s, point.vdd, threshold),
                     "<=", most, f"I(VDS = {threshold:.3f} V) <= {most * 1e6:.4g} uA (gate charged in "
                                 f"{charge * 1e12:.3g} ps or more)")

    def rule_bg_track_time(self, point):
        release, ground, lift = self.device("bg_release"), self.device("bot_ground"), self.device("bot_lift")
        threshold = self.threshold(point, ground, "high")
        lifting = self.conductance(point, lift, self.mos(lift, "high", "low"), point.vdd)
        left = self.setup.figures["period"] / 2 - self.phase_time_constants() * self.island(point, "low") / lifting
        if left <= 0:
            raise RangeError(f"bg_track_time at {point.name}: bot cannot settle within the track phase")
        least = self.on_net(point, self.bg_net, "low") * (point.vdd - threshold) / left
        self.require("bg_track_time", point, release,
                     lambda s: self.current(point, release, s, point.vdd, point.vdd),
                     ">=", least, f"I(VDS = vdd) >= {least * 1e6:.4g} uA (released within {left * 1e9:.3g} ns)")

    def rule_bd_after_off(self, point):
        delay, ground, switch = self.device("bd_delay"), self.device("body_ground"), self.device("main_switch")
        threshold = self.threshold(point, ground, "low")
        drop = self.k_min(point) * point.vdd - self.threshold(point, switch, "high")
        if drop <= 0:
            self.notes["bd_after_off"] = f"no bound: the switch is off at once at {point.name}"
            return
        pull = max(self._pull_current(point, self.device("gate_pulldown"), "high"),
                   self._pull_current(point, self.device("gate_cascode"), "high"))
        off = self.island(point, "low") * drop / pull
        most = self.on_net(point, self.bd_net, "high") * threshold / off
        self.require("bd_after_off", point, delay,
                     lambda s: self.current(point, delay, s, point.vdd, point.vdd - threshold),
                     "<=", most, f"I(VSD = {point.vdd - threshold:.3f} V) <= {most * 1e6:.4g} uA "
                                 f"(switch off in {off * 1e12:.3g} ps or more)")

    def rule_bd_hold_time(self, point):
        delay, ground = self.device("bd_delay"), self.device("body_ground")
        threshold = self.threshold(point, ground, "high")
        grounding = self.conductance(point, ground, self.mos(ground, "high", "low"), point.vdd)
        left = (self.setup.figures["period"] / 2
                - self.phase_time_constants() * self.on_net(point, self.body_net, "low") / grounding)
        if left <= 0:
            raise RangeError(f"bd_hold_time at {point.name}: the body cannot reach 0 within the hold phase")
        least = self.on_net(point, self.bd_net, "low") * threshold / left
        self.require("bd_hold_time", point, delay, lambda s: self.current(point, delay, s, point.vdd, point.vdd),
                     ">=", least, f"I(VSD = vdd) >= {least * 1e6:.4g} uA (trk_bd up within {left * 1e9:.3g} ns)")

    def _phase_rule(self, rule, point, role, capacitance):
        device = self.device(role)
        least = capacitance * self.phase_time_constants() / (self.setup.figures["period"] / 2)
        self.require(rule, point, device, lambda s: self.conductance(point, device, s, point.vdd),
                     ">=", least, f"G >= {least * 1e6:.4g} uS")

    def rule_top_recharge(self, point):
        self._phase_rule("top_recharge", point, "top_charge", self.mim(point, self.device("boost_cap"), "low"))

    def rule_pg_top_off(self, point):
        self._phase_rule("pg_top_off", point, "pg_top", self.on_net(point, self.pg_net, "low"))

    def rule_bot_ground_hold(self, point):
        self._phase_rule("bot_ground_hold", point, "bot_ground", self.mim(point, self.device("boost_cap"), "low"))


def derive(setup):
    """The ranges of setup's design, narrowed until no rule moves a bound."""
    engine = Engine(setup)
    for passes in range(1, MAX_PASSES + 1):
        engine.changed = False
        for point in setup.points:
            engine.run(point)
        if not engine.changed:
            break
    else:
        raise RangeError(f"the ranges still moved after {MAX_PASSES} passes")
    engine.mode = "advise"
    for point in setup.points:
        engine.run(point)
    return Result(engine.ranges, engine.notes, engine.advice, passes)


def check(setup):
    """Every rule at the sizing of setup: [(rule, point, device, gene, figure)] that it misses."""
    ranges = {}
    for name, device in setup.design.devices.items():
        for gene in device.gene_names:
            value = setup.genes[name][gene]
            searched = any(setup.roles.get(role) == name and gene in genes for role, (_, genes) in ROLES.items())
            ranges[(name, gene)] = Range(name, gene, End(value, "sizing"), End(value, "sizing"), searched)
    engine = Engine(setup, ranges, mode="check")
    for point in setup.points:
        engine.run(point)
    return engine.misses


def load_setup(design_dir, tables_dir, config, root, sizing=None):
    """Design, sizing, tables, points, figures and limits of a ranges run."""
    root = Path(root)
    design, genes, _ = design_mod.load(design_dir, sizing)
    roles, figures = read_roles(design)
    limits = read_limits(config, root)
    points = make_points(config, root)
    return Setup(design, genes, table.Tables(tables_dir), points, figures, limits, roles)


# report

def spans(setup, result):
    """(kit, tables, ranges) counts of every searched gene's values, for the search-space reduction."""
    engine = Engine(setup, ranges={})
    rows = {}
    for (name, gene), entry in result.ranges.items():
        if not entry.searched:
            continue
        kit_low, kit_high, table_low, table_high = engine.spans(setup.design.devices[name], gene)
        rows[(name, gene)] = (kit_high - kit_low + 1, table_high - table_low + 1,
                              entry.high.count - entry.low.count + 1)
    return rows


def _um(count, gene):
    return f"{grid.to_um(count):g}" if gene != "nf" else str(count)


def _where(end):
    return end.rule + (f" at {end.point}" if end.point else "")


def table_text(setup, result, against=()):
    """The ranges as a Markdown table, with the values of each sizing in against ((label, genes), ...)."""
    heads = ["gene", "low (um)", "set by", "high (um)", "set by"] + [label for label, _ in against]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for (name, gene), entry in result.ranges.items():
        if not entry.searched:
            continue
        cells = [f"{name}.{gene}", _um(entry.low.count, gene), _where(entry.low),
                 _um(entry.high.count, gene), _where(entry.high)]
        for _, genes in against:
            value = genes.get(name, {}).get(gene)
            if value is None:
                cells.append("absent")
            else:
                inside = entry.low.count <= value <= entry.high.count
                cells.append(f"{_um(value, gene)}{'' if inside else ' (outside)'}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def reduction_text(setup, result):
    rows = spans(setup, result)
    kit = sum(math.log10(k) for k, _, _ in rows.values())
    tables = sum(math.log10(t) for _, t, _ in rows.values())
    kept = sum(math.log10(r) for _, _, r in rows.values())
    return (f"{len(rows)} searched genes: the kit's bins hold 10^{kit:.1f} sizings of them, the tables' span "
            f"10^{tables:.1f} and the ranges 10^{kept:.1f}, {10 ** (kept - kit):.2e} of the kit's and "
            f"{10 ** (kept - tables):.2e} of the tables'")


def misses_text(setup, misses):
    """Every rule at the sizing: met at every point, or missed, with its first miss."""
    lines = []
    for rule, (_, applied) in RULES.items():
        found = [m for m in misses if m[0] == rule]
        kind = "applied" if applied else "advisory"
        if not found:
            lines.append(f"{rule} ({kind}): met at every point")
            continue
        points = sorted({m[1] for m in found})
        first = found[0]
        lines.append(f"{rule} ({kind}): missed at {len(points)} points by {first[2]}.{first[3]}, "
                     f"such as {first[1]}: {first[4]}")
    return "\n".join(lines)


def _toml_string(text):
    return '"' + str(text).replace("\\", "\\\\").replace('"', '\\"') + '"'


def write(path, setup, result, header):
    """build/BLOCK/ranges.toml: every gene's range in grid counts, with the rule and point of each end."""
    lines = [f"# Feasible ranges of the genes of {setup.design.block}, in 50 nm grid counts (fingers for nf).",
             "# Written by lodegrid-sizer ranges; a new run replaces it.", ""]
    for key, value in header.items():
        lines.append(f"{key} = {_toml_string(value)}")
    lines.append(f"passes = {result.passes}")
    lines.append("points = [" + ", ".join(_toml_string(p.name) for p in setup.points) + "]")
    for (name, gene), entry in result.ranges.items():
        lines += ["", f"[genes.{name}.{gene}]", f"low = {entry.low.count}", f"high = {entry.high.count}",
                  f"searched = {'true' if entry.searched else 'false'}"]
        for side, end in (("low", entry.low), ("high", entry.high)):
            lines += [f"{side}_rule = {_toml_string(end.rule)}", f"{side}_corner = {_toml_string(end.point)}",
                      f"{side}_figure = {_toml_string(end.figure)}"]
    for (rule, name, gene, side), end in sorted(result.advice.items()):
        lines += ["", f"[[advice]]", f"rule = {_toml_string(rule)}", f"gene = {_toml_string(name + '.' + gene)}",
                  f"side = {_toml_string(side)}", f"count = {end.count}", f"corner = {_toml_string(end.point)}",
                  f"figure = {_toml_string(end.figure)}"]
    if result.notes:
        lines += ["", "[notes]"] + [f"{rule} = {_toml_string(text)}" for rule, text in sorted(result.notes.items())]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)
    return path


def read_genes(path):
    """The [genes] of a sizing file, which may lack devices (an older design's sizing)."""
    try:
        data = design_mod._read_toml(path, "sizing file")
    except design_mod.DesignError as error:
        raise RangeError(str(error)) from None
    genes = data.get("genes")
    if not isinstance(genes, dict) or not all(isinstance(entry, dict) for entry in genes.values()):
        raise RangeError(f"sizing file {path} has no [genes] table of devices")
    return genes


def load(path, design):
    """{(device, gene): (low, high)} of a ranges file, refused if garbled or not of design."""
    path = Path(path)
    if not path.is_file():
        raise RangeError(f"no ranges file {path}; run lodegrid-sizer ranges first")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise RangeError(f"ranges file {path} cannot be read: {error}") from None
    genes = data.get("genes")
    if not isinstance(genes, dict):
        raise RangeError(f"ranges file {path} has no [genes]")
    found = {}
    for name, device in design.devices.items():
        for gene in device.gene_names:
            entry = genes.get(name, {}).get(gene)
            if not isinstance(entry, dict):
                raise RangeError(f"ranges file {path} has no range of {name}.{gene}")
            low, high = entry.get("low"), entry.get("high")
            if not all(isinstance(v, int) and not isinstance(v, bool) for v in (low, high)) or low > high:
                raise RangeError(f"ranges file {path}: {name}.{gene} needs integer low <= high, "
                                 f"not {low!r} and {high!r}")
            found[(name, gene)] = (low, high)
    extra = sorted(f"{name}.{gene}" for name, entries in genes.items() for gene in entries
                   if (name, gene) not in found)
    if extra:
        raise RangeError(f"ranges file {path} names genes that the design lacks: {', '.join(extra)}")
    return found


def plot(path, setup, result, against=()):
    """A bar per searched gene: the kit's span, the tables' span and the range, log scale, with the sizings."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    engine = Engine(setup, ranges={})
    rows = [(key, entry) for key, entry in result.ranges.items() if entry.searched]
    figure, axes = plt.subplots(figsize=(8, 0.38 * len(rows) + 1.4))
    markers = ["D", "o", "s", "^"]
    labelled = set()
    for index, ((name, gene), entry) in enumerate(reversed(rows)):
        kit_low, kit_high, table_low, table_high = engine.spans(setup.design.devices[name], gene)
        for low, high, colour, height in ((kit_low, kit_high, "0.88", 0.7), (table_low, table_high, "0.7", 0.7),
                                          (entry.low.count, entry.high.count, "tab:blue", 0.45)):
            axes.barh(index, grid.to_um(high) - grid.to_um(low), left=grid.to_um(low), height=height,
                      color=colour)
        for (label, genes), marker in zip(against, markers):
            value = genes.get(name, {}).get(gene)
            if value is not None:
                axes.plot(grid.to_um(value), index, marker, markersize=6 if marker == "D" else 8,
                          markerfacecolor="black" if marker == "D" else "none",
                          markeredgecolor="black" if marker == "D" else "tab:red",
                          label=None if label in labelled else label)
                labelled.add(label)
    axes.set_yticks(range(len(rows)))
    axes.set_yticklabels([f"{name}.{gene}" for (name, gene), _ in reversed(rows)])
    axes.set_xscale("log")
    axes.set_xlim(left=0.3)
    axes.set_xlabel("size (um): finger width, length or MIM side")
    axes.set_title(f"{setup.design.block}: kit's bins (light), tables' span (grey), ranges (blue)")
    if labelled:
        axes.legend(loc="lower right", fontsize=8)
    return table_plot.save_figure(figure, plt, path, dpi=110)
