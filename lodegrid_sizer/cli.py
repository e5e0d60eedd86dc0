"""lodegrid-sizer command line."""

import argparse
import sys
from pathlib import Path

from . import design as design_mod
from . import grid


def _netlist(args):
    from . import netlist
    for path in netlist.write_all(args.design, args.out, args.sizing):
        print(f"wrote {path}")


def _layout(args):
    from .layout import cells
    floorplans = {}
    for path in cells.write_all(args.design, args.out, args.sizing, args.cell or None, floorplans):
        print(f"wrote {path}")
    if args.floorplan:
        for cell, (width, height) in floorplans.items():
            print(f"floorplan {cell} width_um={width:.4f} height_um={height:.4f}")


def _picture(args):
    from .layout import plot
    for gds in args.gds:
        png = Path(args.out) / (Path(gds).stem + ".png")
        print(f"wrote {plot.write_png(gds, png)}")


def _genes(args):
    design, genes, sizes = design_mod.load(args.design, args.sizing)
    for name, device in design.devices.items():
        values = " ".join(f"{g}={genes[name][g]}" for g in device.gene_names)
        print(f"{name:12s} {device.kind:16s} {values:24s} {device.role}")


def _ranges(args):
    import datetime
    from . import ranges
    root = Path(args.root)
    setup = ranges.load_setup(args.design, args.tables, args.config, root, args.sizing)
    result = ranges.derive(setup)
    out = Path(args.out or f"build/{setup.design.block}/ranges.toml")
    header = {"design": args.design, "sizing": args.sizing or str(Path(args.design) / "sizing.toml"),
              "tables": args.tables, "configuration": args.config,
              "command": "lodegrid-sizer " + " ".join(args.argv),
              "created": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")}
    print(f"wrote {ranges.write(out, setup, result, header)} ({len(setup.points)} points, "
          f"{result.passes} passes)")

    against = [("sizing", setup.genes)]
    for path in args.against or []:
        against.append((Path(path).stem, ranges.read_genes(path)))
    print()
    print(ranges.table_text(setup, result, against))
    print()
    print(ranges.reduction_text(setup, result))
    for (rule, name, gene, side), end in sorted(result.advice.items()):
        print(f"advisory {rule} would set the {side} end of {name}.{gene} to "
              f"{grid.to_um(end.count):g} um at {end.point}: {end.figure}")
    for rule, text in sorted(result.notes.items()):
        print(f"{rule}: {text}")
    print()
    print("the rules at the sizing:")
    print(ranges.misses_text(setup, ranges.check(setup)))
    if args.plot:
        print(f"wrote {ranges.plot(args.plot, setup, result, against)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lodegrid-sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("netlist", help="write the schematic netlists of a design")
    sub.add_argument("design", nargs="?", default="designs/track_hold")
    sub.add_argument("--sizing", help="sizing file (default: DESIGN/sizing.toml)")
    sub.add_argument("--out", default="cells")
    sub.set_defaults(run=_netlist)

    sub = commands.add_parser("layout", help="write the GDS of each cell of a design")
    sub.add_argument("design", nargs="?", default="designs/track_hold")
    sub.add_argument("--sizing", help="sizing file (default: DESIGN/sizing.toml)")
    sub.add_argument("--out", default="build/gds")
    sub.add_argument("--cell", action="append", help="only this cell (repeatable)")
    sub.add_argument("--floorplan", action="store_true", help="print the width and height of each cell")
    sub.set_defaults(run=_layout)

    sub = commands.add_parser("picture", help="draw GDS cells into PNG pictures")
    sub.add_argument("gds", nargs="+", help="GDS files")
    sub.add_argument("--out", default="build/pictures")
    sub.set_defaults(run=_picture)

    sub = commands.add_parser("genes", help="list the genes of a design with their values")
    sub.add_argument("design", nargs="?", default="designs/track_hold")
    sub.add_argument("--sizing")
    sub.set_defaults(run=_genes)

    sub = commands.add_parser("ranges", help="feasible ranges of a design's genes from the gm/ID tables")
    sub.add_argument("design", nargs="?", default="designs/track_hold")
    sub.add_argument("--sizing", help="sizing of the genes that are not searched, and checked against "
                                      "every rule (default: DESIGN/sizing.toml)")
    sub.add_argument("--tables", default="build/tables")
    sub.add_argument("--config", default="signoff/track_hold.toml")
    sub.add_argument("--root", default=".", help="the project's root, where the configuration's paths start")
    sub.add_argument("--out", help="ranges file (default: build/BLOCK/ranges.toml)")
    sub.add_argument("--against", action="append", help="another sizing file to place in the ranges; "
                                                        "its devices may be a subset (repeatable)")
    sub.add_argument("--plot", help="PNG of the ranges with the sizings")
    sub.set_defaults(run=_ranges)

    from . import bands, crossings, evaluate, junctions
    crossings.add_arguments(commands)
    evaluate.add_arguments(commands)
    bands.add_arguments(commands)
    junctions.add_arguments(commands)
    from .tables import cli as tables_cli
    from .tables import table
    from . import config, kit, ranges
    tables_cli.add_arguments(commands)

    args = parser.parse_args(argv)
    args.argv = list(sys.argv[1:] if argv is None else argv)
    try:
        status = args.run(args)
    except (design_mod.DesignError, grid.SizeError, crossings.CrossingError, config.ConfigError,
            evaluate.EvaluateError, bands.BandError, table.TableError, ranges.RangeError,
            kit.KitError) as error:
        print(f"lodegrid-sizer: error: {error}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
