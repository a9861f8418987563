# ------------------------------------------------------------------------------
# build.py  builds every gm/ID and delay table
# ------------------------------------------------------------------------------
import argparse
import functools
import sys
from pathlib import Path

from sizing import delay, gmid, kit
from sizing.kit import SizingError


def tasks(out):
    found = [functools.partial(gmid.sweep, name, corner, out)
             for corner in kit.CORNERS for name in gmid.DEVICES]
    found += [functools.partial(delay.sweep, corner, out) for corner in kit.CORNERS]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.build",
                                     description="Build the gm/ID and delay tables.")
    parser.add_argument("--out", type=Path, default=Path("build/sizing"), help="table folder")
    parser.add_argument("--jobs", type=int, default=1, choices=range(1, kit.MAX_JOBS + 1),
                        help="ngspice runs at once")
    args = parser.parse_args(argv)

    try:
        paths = kit.run_all(tasks(args.out), args.jobs)
    except SizingError as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
