import argparse
import re
import sys
from pathlib import Path

START = "<!-- results start -->"
END = "<!-- results end -->"
SOURCES = ("schematic", "extracted", "model")


def rows(table_md):
    """The rows of signoff's spec/table.md as dictionaries of its columns."""
    lines = [line for line in Path(table_md).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise ValueError(f"{table_md} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{table_md}: unparsed row: {line}")
        found.append(dict(zip(header, cells)))
    return found


def source(status):
    for name in SOURCES:
        if name in status:
            return name
    return "none"


def markdown(table_md, run):
    out = ["| Row | Limit | Worst | Unit | Where | Source | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows(table_md):
        status = re.sub(r"\s+on the (schematic|extracted layout|model)", "", row["Status"])
        out.append(f"| {row['Row']} | {row['Limit']} | {row['Worst'] or 'none'} | {row['Unit']} | "
                   f"{row['Where'] or 'none'} | {source(row['Status'])} | {status} |")
    out.append("")
    out.append(f"Figures from {run}.")
    return "\n".join(out)


def rst(table_md, run):
    """The same table as an reStructuredText list-table."""
    columns = ["Row", "Limit", "Worst", "Unit", "Where", "Source", "Status"]
    out = [".. list-table::", "   :header-rows: 1", ""]
    out.append("   * - " + "\n     - ".join(columns))
    for row in rows(table_md):
        status = re.sub(r"\s+on the (schematic|extracted layout|model)", "", row["Status"])
        cells = [row["Row"], row["Limit"], row["Worst"] or "none", row["Unit"] or " ",
                 row["Where"] or "none", source(row["Status"]), status]
        out.append("   * - " + "\n     - ".join(cells))
    out.append("")
    out.append(f"Figures from {run}.")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default="build/signoff/harvest/spec/table.md")
    parser.add_argument("--run", required=True, help="words that name the run, for the README")
    parser.add_argument("--readme", default="README.md", help="the file whose marked part is written")
    args = parser.parse_args(argv)
    write = rst if args.readme.endswith(".rst") else markdown
    start, end = (".. results start", ".. results end") if write is rst else (START, END)
    text = Path(args.readme).read_text()
    if text.count(start) != 1 or text.count(end) != 1:
        print(f"{args.readme} lacks the results markers", file=sys.stderr)
        return 1
    head, rest = text.split(start)
    _, tail = rest.split(end)
    Path(args.readme).write_text(head + start + "\n\n" + write(args.table, args.run) + "\n\n" + end + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
