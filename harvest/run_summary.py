import argparse
import dataclasses
import re
import sys
import textwrap
import tomllib
from pathlib import Path

from harvest import results

HEAD = re.compile(r"^(?P<bench>[A-Za-z_]\w*) (?P<corner>\w+)(?P<conditions>(?: \w+=\S+)*): (?P<figures>.+)$")
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
ROW = re.compile(r"^row (?P<name>\w+), (?P<status>(?:not measured|measured|met|missed)(?: on the schematic)?): (?P<said>.*)$")
JUDGED = re.compile(r"^\S+(?: \S+)? \((?P<limit>[^()]+)\) at \S.*$")
CLOSING = re.compile(r"^Not a sign-off\. (?:Schematic of (?P<plain>.+)|Extracted netlists|Configured netlists); runs in \S+$")

UNITS = {"_pct": "%", "_mv": "mV", "_v": "V", "_uw": "uW", "_ua": "uA", "_na": "nA", "_us": "us", "_ohm": "ohm"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
WORDS = {
    "trim_code": "Trim code from the 27 C search",
    "pce_pct": "PCE, load power over delivered power",
    "vrail_v": "Rail",
    "pdel_uw": "Power delivered at the rectifier pins",
    "pdel_error_pct": "Delivered power against its target",
    "vrail_error_mv": "Rail error implied by the capacitor's current",
    "delivered_share_pct": "Available power delivered at the pins",
    "port_share_pct": "Available power that leaves the port",
    "asrc_v": "Source amplitude, differential peak",
    "runs": "Transient runs of the search",
}

# icap_error_pct has no row: the capacitor's residual current is judged by the rail error that
# it implies, and on its own it reads as a large error on a clamped rail.
LEFT_OUT = {"icap_error_pct"}


class SummaryError(ValueError):
    pass


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    conditions: dict
    figures: list
    rows: dict
    schematic: list


def parse(text):
    """The run that a signoff sim log of one bench at one corner reports."""
    heads, rows, closing = [], {}, None
    for line in (line.strip() for line in text.splitlines()):
        if line.startswith("row "):
            row = ROW.match(line)
            if not row or not row["status"].startswith("not measured") and not JUDGED.match(row["said"]):
                raise SummaryError(f"unparsed row line: {line}")
            rows[row["name"]] = (row["status"], None if row["status"].startswith("not") else JUDGED.match(row["said"])["limit"])
        elif line.startswith("Not a sign-off."):
            closing = CLOSING.match(line)
            if not closing:
                raise SummaryError(f"unparsed closing line: {line}")
        elif HEAD.match(line):
            heads.append(HEAD.match(line))
    if not heads:
        raise SummaryError("no line of figures")
    if len(heads) > 1:
        raise SummaryError(f"{len(heads)} lines of figures, where one run at one corner prints one")
    if closing is None:
        raise SummaryError("no closing line 'Not a sign-off.', so the log is cut short")

    head = heads[0]
    parts = [part.strip() for part in head["figures"].split(", ")]
    found = [FIGURE.match(part) for part in parts]
    if not any(found):
        raise SummaryError(f"the run printed no figures: {head['figures']}")
    figures = []
    for part, match in zip(parts, found):
        if not match:
            raise SummaryError(f"unparsed figure {part!r} in: {head[0]}")
        try:
            float(match[2])
        except ValueError:
            raise SummaryError(f"{match[1]} is not a number in: {head[0]}") from None
        figures.append((match[1], match[2]))
    conditions = dict(item.split("=", 1) for item in head["conditions"].split())
    schematic = closing["plain"].split(", ") if closing["plain"] else []
    return Run(head["bench"], head["corner"], conditions, figures, rows, schematic)


def number(value):
    """A condition as a number where it reads as one (SPICE suffixes too), else its lower-case text."""
    if isinstance(value, (int, float)):
        return float(value)
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", str(value).strip().lower())
    if not match:
        return str(value).strip().lower()
    return float(match[1]) * SCALE.get(match[2], 1.0)


def same(first, second):
    first, second = number(first), number(second)
    if isinstance(first, float) and isinstance(second, float):
        return abs(first - second) <= 1e-9 * max(abs(first), abs(second))
    return first == second


def at_these_conditions(row, run, corners):
    """Whether a row is set at exactly the run's conditions, and at its corner."""
    if run.corner not in row.get("corners", corners):
        return False
    at = row.get("at", {})
    if set(at) != set(run.conditions):
        return False
    for key, wanted in at.items():
        if not any(same(value, run.conditions[key]) for value in (wanted if isinstance(wanted, list) else [wanted])):
            return False
    return True


def unit(name):
    for suffix, word in UNITS.items():
        if name.endswith(suffix):
            return word
    return ""


def said(conditions):
    words = []
    for key, value in conditions.items():
        if key == "prf_dbm":
            words.append(f"{number(value):g} dBm delivered at the rectifier pins")
        elif key == "rload":
            words.append(f"{number(value) / 1e3:g} kohm load")
        else:
            words.append(f"{key} = {value}")
    return ", ".join(words)


def summary(text, config, sim_status=None):
    run = parse(text)
    data = results.load(config)
    benches = {bench["name"]: bench for bench in data.get("bench", [])}
    if run.bench not in benches:
        raise SummaryError(f"{config} has no bench {run.bench}")

    # blocks, as the configuration sets them and as signoff ran them
    cells = results.bench_cells(data, benches[run.bench])
    drawn = results.drawn_cells(data)
    if sorted(cell for cell in cells if cell not in drawn) != sorted(run.schematic):
        raise SummaryError(f"signoff ran the schematic of {', '.join(run.schematic) or 'no block'}, "
                           f"but {config} gives {results.describe(cells, drawn)}")

    # rows set at exactly this run's conditions
    corners = [corner["name"] for corner in data.get("corner", [])]
    specs = {row["name"]: row for row in data.get("spec", [])}
    if unknown := sorted(set(run.rows) - set(specs)):
        raise SummaryError(f"the log judges rows that {config} does not hold: {', '.join(unknown)}")
    shown = {}
    for row in specs.values():
        bench, _, figure = row["figure"].partition(".")
        if bench != run.bench or not at_these_conditions(row, run, corners):
            continue
        if row["name"] not in run.rows:
            raise SummaryError(f"signoff printed no judgement of row {row['name']}")
        status, limit = run.rows[row["name"]]
        word = status.replace(" on the schematic", "") + " (stretch)" * bool(row.get("stretch"))
        shown.setdefault(figure, []).append((row["name"], limit or "", word))

    # table
    table = [("Figure", "Value", "Unit", "Row", "Limit", "signoff judged")]
    printed = {name for name, _ in run.figures}
    for name, value in run.figures:
        if name in LEFT_OUT:
            continue
        judged = shown.get(name) or [("", "", "")]
        table.append((WORDS.get(name, name), value, unit(name), *judged[0]))
        table += [("", "", "", *more) for more in judged[1:]]
    for figure, judged in shown.items():
        if figure not in printed:
            table += [(WORDS.get(figure, figure), "none", unit(figure), *one) for one in judged]
    widths = [max(len(line[column]) for line in table) for column in range(6)]
    table.insert(1, tuple("-" * width for width in widths))

    def format_line(line):
        cells = [line[0].ljust(widths[0]), line[1].rjust(widths[1])]
        cells += [cell.ljust(width) for cell, width in zip(line[2:], widths[2:])]
        return "  ".join(cells).rstrip()

    lines = [f"{run.bench} at corner {run.corner}" + (f", {said(run.conditions)}" if run.conditions else ""),
             f"Blocks: {results.describe(cells, drawn)}, from {config}", ""]
    lines += [format_line(line) for line in table]

    # notes
    missed = [name for judged in shown.values() for name, _, word in judged if word == "missed"]
    notes = ["Only the rows set at exactly these conditions and at this corner are shown. signoff sim also "
             "judges the bench's other rows at these conditions, where they mean nothing. `make test` judges "
             "every row at its own conditions, and signoff/pending lists the rows that are not met yet."]
    if sim_status:
        here = f" Here {' and '.join(missed)} missed." if missed else ""
        notes.append(f"signoff sim exited with status {sim_status}, as it does when a run fails or a row that it "
                     f"judged misses, other than a stretch row.{here} The run printed its figures, so make goes on.")
    for note in notes:
        lines += [""] + textwrap.wrap(note, 96)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("log", help="the output of signoff sim for one bench at one corner")
    parser.add_argument("--config", default="signoff/harvest.toml")
    parser.add_argument("--sim-status", type=int, help="signoff sim's exit status")
    args = parser.parse_args(argv)
    try:
        text = Path(args.log).read_text()
    except OSError as exc:
        print(f"{args.log}: {exc}", file=sys.stderr)
        return 1
    try:
        print(summary(text, args.config, args.sim_status))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as exc:
        tail = "\n".join(text.splitlines()[-5:])
        print(f"{args.log}: {exc}" + (f"\nThe log ends:\n{tail}" if tail else ""), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
