import argparse
import os
import sys
from pathlib import Path

from harvest import ngspice, pg_trim, waveform


def search_code(folder):
    """The trim code that the 27 C search picks for this corner."""
    return pg_trim.search_code(folder)


def with_code(text, code, values=None):
    """A plain deck with its `.param code` line and any others set, and the corner's header
    included."""
    return ngspice.fill(text, {"code": code, **(values or {})})


def assignment(text):
    name, _, value = text.partition("=")
    if not name.isidentifier() or not value:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE")
    try:
        return name, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{value!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--set", type=assignment, action="append", default=[],
                        help="NAME=VALUE for one of the deck's .param lines")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/coded"))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        code = search_code(folder)
        text = with_code(Path(args.deck).read_text(), code, dict(args.set))
        log = ngspice.run(text, folder, Path(args.deck).stem)
    except (ngspice.SimulationError, waveform.MeasureError, OSError) as exc:
        print(f"# {Path(args.deck).stem} failed: {exc}", file=sys.stderr)
        return 1
    found = ngspice.figures(log)
    if not found:
        print(f"# {args.deck} printed no figure", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
