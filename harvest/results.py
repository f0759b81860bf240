import argparse
import re
import sys
import tomllib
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


def _load(path, seen=()):
    """A signoff configuration with its included files, as one list of tables per key."""
    path = Path(path)
    if path in seen:
        raise ValueError(f"{path} includes itself")
    data = tomllib.loads(path.read_text())
    merged = {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in _load(include, seen + (path,)).items():
            merged.setdefault(key, []).extend(value)
    for key, value in data.items():
        if key == "include":
            continue
        merged.setdefault(key, []).extend(value if isinstance(value, list) else [value])
    return merged


def cell_sources(config):
    """For each row's words (its 'about'), the source of every cell its bench simulates.

    A cell with a layout runs from its extraction; any other from its schematic. signoff's
    own status says only 'on the schematic' once any cell of the bench lacks a layout, so
    this names which.
    """
    data = _load(config)
    library = [c for table in data.get("library", []) for c in table.get("cells", [])]
    drawn = {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    benches = {bench["name"]: bench.get("cell", library) for bench in data.get("bench", [])}
    found = {}
    for row in data.get("spec", []):
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            continue  # a bench not built yet; a row measured on it fails in row_source
        cells = benches[bench]
        extracted = [c for c in cells if c in drawn]
        schematic = [c for c in cells if c not in drawn]
        parts = []
        if extracted:
            parts.append(" and ".join(extracted) + " extracted")
        if schematic:
            parts.append(" and ".join(schematic) + " schematic")
        found[row.get("about", row["name"])] = ", ".join(parts)
    return found


def row_source(row, sources):
    """The Source cell of one row: signoff's word, refined by the cells when a config is read."""
    word = source(row["Status"])
    if sources is None or word != "schematic" and word != "extracted":
        return word
    if row["Row"] not in sources:
        raise ValueError(f"row '{row['Row']}' is in no [[spec]] of the configuration on a listed bench")
    return sources[row["Row"]]


def markdown(table_md, run, sources=None):
    out = ["| Row | Limit | Worst | Unit | Where | Source | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows(table_md):
        status = re.sub(r"\s+on the (schematic|extracted layout|model)", "", row["Status"])
        out.append(f"| {row['Row']} | {row['Limit']} | {row['Worst'] or 'none'} | {row['Unit']} | "
                   f"{row['Where'] or 'none'} | {row_source(row, sources)} | {status} |")
    out.append("")
    out.append(f"Figures from {run}.")
    return "\n".join(out)


def rst(table_md, run, sources=None):
    """The same table as an reStructuredText list-table."""
    columns = ["Row", "Limit", "Worst", "Unit", "Where", "Source", "Status"]
    out = [".. list-table::", "   :header-rows: 1", ""]
    out.append("   * - " + "\n     - ".join(columns))
    for row in rows(table_md):
        status = re.sub(r"\s+on the (schematic|extracted layout|model)", "", row["Status"])
        cells = [row["Row"], row["Limit"], row["Worst"] or "none", row["Unit"] or " ",
                 row["Where"] or "none", row_source(row, sources), status]
        out.append("   * - " + "\n     - ".join(cells))
    out.append("")
    out.append(f"Figures from {run}.")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default="build/signoff/harvest/spec/table.md")
    parser.add_argument("--run", required=True, help="words that name the run, for the README")
    parser.add_argument("--readme", default="README.md", help="the file whose marked part is written")
    parser.add_argument("--config", help="the signoff configuration whose benches name the cells of each row")
    args = parser.parse_args(argv)
    try:
        sources = cell_sources(args.config) if args.config else None
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as exc:
        print(f"{args.config}: {exc}", file=sys.stderr)
        return 1
    write = rst if args.readme.endswith(".rst") else markdown
    start, end = (".. results start", ".. results end") if write is rst else (START, END)
    text = Path(args.readme).read_text()
    if text.count(start) != 1 or text.count(end) != 1:
        print(f"{args.readme} lacks the results markers", file=sys.stderr)
        return 1
    head, rest = text.split(start)
    _, tail = rest.split(end)
    try:
        table = write(args.table, args.run, sources)
    except (OSError, ValueError) as exc:
        print(f"{args.table}: {exc}", file=sys.stderr)
        return 1
    Path(args.readme).write_text(head + start + "\n\n" + table + "\n\n" + end + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
