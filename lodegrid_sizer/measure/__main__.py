"""python3 -m lodegrid_sizer.measure BENCH: figures of a bench run, as name = value."""

import argparse
import sys

from . import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lodegrid_sizer.measure")
    benches = parser.add_subparsers(dest="bench", required=True)

    from . import noise
    from . import pedestal
    from . import settling
    from . import sfdr
    from . import stress
    sfdr.add_arguments(benches.add_parser("sfdr", help="SFDR and turn-off spread of the sfdr bench"))
    settling.add_arguments(benches.add_parser("settling", help="settling error after full-scale steps"))
    pedestal.add_arguments(benches.add_parser("pedestal", help="hold pedestal over the input range"))
    noise.add_arguments(benches.add_parser("noise", help="SNR and held noise against kT/C"))
    stress.add_arguments(benches.add_parser("stress", help="run the stress bench on $SIGNOFF_NETLIST"))

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"{args.bench}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
