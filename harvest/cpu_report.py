import argparse
import re
import sys
from pathlib import Path

# ngspice's own count, and the count that a deck stopped by a condition echoes itself
ROWS = re.compile(r"(?:No\. of Data Rows|Transient rows)\s*:\s*(\d+)")


def folder_times(folder):
    """Wall seconds of one run folder, from the command file's stamp to the newest file's, and
    the data rows that the logs in and below it report."""
    files = [path for path in folder.rglob("*") if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.parent == folder and path.name.endswith(".cmd")]
    if not starts:
        raise ValueError(f"{folder} has no command file")
    end = max(path.stat().st_mtime for path in files)
    rows = 0
    for path in files:
        if path.suffix == ".log":
            rows += sum(int(count) for count in ROWS.findall(path.read_text(errors="replace")))
    return end - min(starts), rows


HEADER = ("Bench", "Runs", "Seconds a run", "Points a run", "Milliseconds a point")


def report_rows(spec, corner):
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir() and path.name.startswith(corner))
        if not runs:
            continue
        times = [folder_times(run) for run in runs]
        seconds = sum(t for t, _ in times) / len(times)
        points = sum(r for _, r in times) / len(times)
        per_point = f"{1e3 * seconds / points:.2f}" if points else "n/a"
        rows.append((bench.name, str(len(runs)), f"{seconds:.0f}", f"{points:.0f}", per_point))
    return rows


def report(spec, corner):
    lines = ["| " + " | ".join(HEADER) + " |", "|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in report_rows(spec, corner)]
    return "\n".join(lines)


def report_rst(spec, corner):
    """The same table as an RST list-table, for doc/cpu.rst."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [HEADER] + report_rows(spec, corner):
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def total(spec):
    """Seconds summed over every run folder of a sign-off run, and the number of runs.

    Each run is one ngspice process at a time, so its wall time is its core time.
    """
    seconds, runs = 0.0, 0
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds += folder_times(run)[0]
            runs += 1
    if not runs:
        raise ValueError(f"{spec} holds no run folders")
    return seconds, runs


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default="build/signoff/harvest/spec")
    parser.add_argument("--corner", default="slow_cold")
    parser.add_argument("--total", action="store_true", help="sum the core time of every run")
    parser.add_argument("--rst", action="store_true", help="write the table as an RST list-table")
    args = parser.parse_args(argv)
    spec = Path(args.spec)
    if not spec.is_dir():
        print(f"{spec} is not a run folder", file=sys.stderr)
        return 1
    if args.total:
        seconds, runs = total(spec)
        print(f"{spec}: {runs} runs, {seconds:.0f} core seconds")
        return 0
    print(report_rst(spec, args.corner) if args.rst else report(spec, args.corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
