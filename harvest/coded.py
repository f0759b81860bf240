import argparse
import os
import re
import sys
from pathlib import Path

from harvest import ngspice, pg_trim, waveform

CODE_LINE = re.compile(r"^\.param\s+code\s*=\s*\d+\s*$", re.IGNORECASE | re.MULTILINE)


def search_code(folder):
    """The trim code that the 27 C search picks for this corner."""
    return pg_trim.search_code(folder)


def with_code(text, code):
    """A plain deck with its `.param code` line set and the corner's header included."""
    if len(CODE_LINE.findall(text)) != 1:
        raise ngspice.SimulationError("the deck must hold exactly one '.param code=N' line")
    title, _, body = text.partition("\n")
    body = CODE_LINE.sub(f".param code={code}", body)
    return "\n".join([title] + ngspice.header_lines() + [body])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/coded"))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        code = search_code(folder)
        log = ngspice.run(with_code(Path(args.deck).read_text(), code), folder, Path(args.deck).stem)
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
