"""The figures of one `signoff sim` run as a short table with its conditions.

signoff sim prints the bench's figures on one line, 'BENCH CORNER k=v ...: name=value, ...',
and then its judgement of every row that reads the bench. A row judged on one run's figure
can be one set at other conditions (rail_m10dbm from a -16 dBm run), so only the run's own
figures are printed here.
"""
import argparse
import re
import sys
from pathlib import Path

HEAD = re.compile(r"^(?P<bench>[A-Za-z_]\w*) (?P<corner>\w+)(?P<conditions>(?: \w+=\S+)*): (?P<figures>.+)$")
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
UNITS = {"_pct": "%", "_mv": "mV", "_v": "V", "_uw": "uW", "_ua": "uA", "_na": "nA", "_us": "us", "_ohm": "ohm"}
CONDITION_UNITS = {"prf_dbm": "dBm delivered", "rload": "ohm", "cstore": "F"}


class SummaryError(ValueError):
    pass


def parse(text):
    """Bench, corner, conditions and figures of the first figures line of a signoff sim log."""
    for line in text.splitlines():
        match = HEAD.match(line.strip())
        if not match:
            continue
        figures = []
        for part in match.group("figures").split(", "):
            found = FIGURE.match(part.strip())
            if not found:
                raise SummaryError(f"unparsed figure {part!r} in: {line.strip()}")
            try:
                figures.append((found.group(1), float(found.group(2))))
            except ValueError:
                raise SummaryError(f"{found.group(1)} is not a number in: {line.strip()}") from None
        conditions = [tuple(item.split("=", 1)) for item in match.group("conditions").split()]
        return match.group("bench"), match.group("corner"), conditions, figures
    raise SummaryError("no line of figures: the run printed none")


def unit(name):
    for suffix, word in UNITS.items():
        if name.endswith(suffix):
            return word
    return ""


def table(text):
    bench, corner, conditions, figures = parse(text)
    said = ", ".join(f"{key} = {value} {CONDITION_UNITS.get(key, '')}".rstrip() for key, value in conditions)
    out = [f"{bench} at {corner}" + (f", {said}" if said else ""), "",
           f"{'figure':<24} {'value':>12}  unit", f"{'-' * 24} {'-' * 12}  ----"]
    out += [f"{name:<24} {value:>12.6g}  {unit(name)}" for name, value in figures]
    out += ["", "These are this run's figures at these conditions only; `make test` judges every row."]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("log", help="the output of signoff sim")
    args = parser.parse_args(argv)
    try:
        print(table(Path(args.log).read_text()))
    except (OSError, SummaryError) as exc:
        print(f"{args.log}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
