import argparse
import os
import sys

from ebes.errors import EbesError
from ebes.mixer import benches


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a mixer bench from the rawfile of its run.")
    parser.add_argument("bench", help="cg, iip3, iip2 or idd")
    parser.add_argument("--folder", help="folder of the run (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise EbesError("no run folder: give --folder or set SIGNOFF_DIR")
        figures = benches.post(args.bench, folder)
    except EbesError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
