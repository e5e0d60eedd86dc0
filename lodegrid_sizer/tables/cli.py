"""lodegrid-sizer tables: build, look up, check and plot the gm/ID tables."""

import os
from pathlib import Path
import sys

from . import build, sweep, table

DEFAULT_CONFIG = "signoff/track_hold.limits.toml"
DEFAULT_OUT = "build/tables"


def _select(args):
    devices = [sweep.DEVICES[name] for name in (args.device or sweep.DEVICES)]
    corners = sweep.corners_of(args.config)
    if args.corner:
        known = {corner.name: corner for corner in corners}
        missing = [name for name in args.corner if name not in known]
        if missing:
            raise table.TableError(f"no corner {', '.join(missing)} in {args.config}")
        corners = [known[name] for name in args.corner]
    return devices, corners


def _build(args):
    devices, corners = _select(args)
    if args.grid:
        chosen = sweep.grid_file(args.grid)
        known = {corner.name for corner in corners}
        strange = [f"{device} at {corner}" for device, corner in chosen if corner not in known]
        if strange and not args.corner:
            raise table.TableError(f"grid file {args.grid} names corners that {args.config} lacks: "
                                   f"{', '.join(strange)}")
        selected = [(d.name, c.name) for d in devices for c in corners]
        if args.device or args.corner:
            # a table asked for by name must have its grid
            missing = [f"{device} at {corner}" for device, corner in selected if (device, corner) not in chosen]
            if missing:
                raise table.TableError(f"grid file {args.grid} has no entry for {', '.join(missing)}")
        grids = {key: grid for key, grid in chosen.items() if key in selected}
    else:
        grids = {(d.name, c.name): sweep.check_grid(d, sweep.default_grid(d)) for d in devices for c in corners}
    jobs = args.jobs or os.cpu_count() or 1
    written, failures, record = build.build(devices, corners, grids, args.out, jobs,
                                            build.command_line(args.argv), args.runs)
    # a build that swept nothing keeps the record of the one that did
    if record["runs"]:
        Path(args.out).mkdir(parents=True, exist_ok=True)
        (Path(args.out) / "build.toml").write_text(build.record_text(record))
    print(f"{len(written)} tables in {args.out}, {record['wall_s']:.0f} s wall, "
          f"{record['cpu_s']:.0f} CPU-s on {jobs} workers")
    if failures:
        print(f"{len(failures)} runs failed; their tables were not written", file=sys.stderr)
        return 1
    return 0


def _lookup(args):
    tables = table.Tables(args.tables)
    entry = tables.get(args.device, args.corner)
    if args.gm_id is not None:
        value = entry.at_gm_id(args.quantity, args.gm_id, args.length, args.width, args.vds, args.vsb,
                               args.fingers)
    else:
        if args.vgs is None:
            raise table.TableError("give --vgs, or --gm-id for the gm/ID forms")
        value = entry.lookup(args.quantity, args.length, args.width, args.vgs, args.vds, args.vsb, args.fingers)
    unit = {"id_w": "A/um", "gm_gds": "", "vgs": "V"}.get(args.quantity, table.UNITS.get(args.quantity, ""))
    print(f"{args.quantity} = {value:.6g} {unit}".rstrip())
    return 0


def _plot(args):
    from . import plot
    for path in plot.write_all(args.tables, args.out, args.vds, args.vsb, args.width):
        print(f"wrote {path}")
    return 0


def _check(args):
    from . import direct
    jobs = args.jobs or os.cpu_count() or 1
    if args.random:
        corners = [corner.name for corner in sweep.corners_of(args.config)]
        samples = direct.random_samples(args.tables, corners, args.random, args.seed)
    elif args.samples:
        samples = direct.read_samples(args.samples)
    else:
        raise table.TableError("give a samples file or --random N")
    results = direct.compare(samples, args.tables, args.out, jobs, args.config, drop_outside=bool(args.random))
    compared = len({result.sample for result in results})
    print(direct.report(results))
    print(f"{compared} of {len(samples)} samples compared")
    for band, members in direct.bands(results).items():
        print(f"{len({result.sample for result in members})} samples at {band}")
        for quantity, result in direct.worst(members).items():
            print(f"  worst {quantity:8s} {100 * result.error:6.2f} % (<= {100 * result.tolerance:g} %) "
                  f"at {result.sample.label()}, gm/ID {result.gm_id:.1f} /V")
    if args.write:
        Path(args.write).parent.mkdir(parents=True, exist_ok=True)
        Path(args.write).write_text(direct.report(results, markdown=True) + "\n")
        print(f"wrote {args.write}")
    if args.plot:
        from . import plot
        print(f"wrote {plot.check_chart(results, args.plot)}")
    misses = [result for result in results if not result.passed]
    if misses:
        print(f"{len(misses)} of {len(results)} comparisons outside their tolerance", file=sys.stderr)
        return 1
    return 0


def add_arguments(commands):
    parser = commands.add_parser("tables", help="build the gm/ID tables (and look up, check and plot them)")
    parser.add_argument("--config", default=DEFAULT_CONFIG, help="configuration whose corners are swept")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--device", action="append", choices=sorted(sweep.DEVICES), help="only this device")
    parser.add_argument("--grid", help="TOML file of reduced grids, as for the test fixture")
    parser.add_argument("--out", default=DEFAULT_OUT)
    parser.add_argument("--runs", help="run folders (default: OUT/runs)")
    parser.add_argument("--jobs", type=int, help="workers (default: every core)")
    parser.set_defaults(run=_build)
    actions = parser.add_subparsers(dest="action")

    sub = actions.add_parser("lookup", help="one quantity of one device at one corner")
    sub.add_argument("device", choices=sorted(sweep.DEVICES))
    sub.add_argument("corner")
    sub.add_argument("quantity", help=f"{', '.join(table.QUANTITIES)}; with --gm-id also id_w, gm_gds, vgs")
    sub.add_argument("--l", dest="length", type=float, required=True, help="um")
    sub.add_argument("--w", dest="width", type=float, required=True, help="finger width, um")
    sub.add_argument("--nf", dest="fingers", type=int, default=1, help="finger count")
    sub.add_argument("--vgs", type=float, help="V (VSG for a PMOS)")
    sub.add_argument("--vds", type=float, required=True, help="V (VSD for a PMOS)")
    sub.add_argument("--vsb", type=float, default=0.0, help="V (VBS for a PMOS)")
    sub.add_argument("--gm-id", type=float, help="1/V, in place of --vgs")
    sub.add_argument("--tables", default=DEFAULT_OUT)
    sub.set_defaults(run=_lookup)

    sub = actions.add_parser("plot", help="gm/ID, gm/gds and fT plots of every table in a folder")
    sub.add_argument("--tables", default=DEFAULT_OUT)
    sub.add_argument("--out", default=f"{DEFAULT_OUT}/plots")
    sub.add_argument("--vds", type=float, default=1.5)
    sub.add_argument("--vsb", type=float, default=0.0)
    sub.add_argument("--width", type=float, default=1.0, help="finger width, um")
    sub.set_defaults(run=_plot)

    sub = actions.add_parser("check", help="compare lookups with direct ngspice operating points")
    sub.add_argument("samples", nargs="?", help="TOML file of [[sample]] biases and sizes")
    sub.add_argument("--random", type=int, help="draw this many samples instead, inside the tolerances' region")
    sub.add_argument("--seed", type=int, default=1)
    sub.add_argument("--tables", default=DEFAULT_OUT)
    sub.add_argument("--out", default=f"{DEFAULT_OUT}/check")
    sub.add_argument("--jobs", type=int)
    sub.add_argument("--write", help="also write the comparison as a Markdown table")
    sub.add_argument("--plot", help="also chart each error against gm/ID, as PNG")
    sub.set_defaults(run=_check)
