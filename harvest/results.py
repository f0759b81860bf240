import argparse
import os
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


def load(path, seen=()):
    """A signoff configuration with its included files, as one list of tables per key."""
    path = Path(path)
    if path in seen:
        raise ValueError(f"{path} includes itself")
    data = tomllib.loads(path.read_text())
    merged = {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load(include, seen + (path,)).items():
            merged.setdefault(key, []).extend(value)
    for key, value in data.items():
        if key == "include":
            continue
        merged.setdefault(key, []).extend(value if isinstance(value, list) else [value])
    return merged


def _deck_lines(path, parents=()):
    """A deck's element and dot lines, its .include files read in, without title, comments or .control."""
    text = path.read_text(errors="replace").replace("$ROOT", ".").replace("${ROOT}", ".")
    lines = [line.strip() for line in text.split("\n")]
    if not parents:
        lines = lines[1:]
    text = "\n".join(re.sub(r"\s+(\$\s|;).*", "", line) for line in lines if line and line[0] != "*")
    control = False
    for line in text.replace("\n+", " ").split("\n"):
        first = line.split()[0].lower() if line.split() else ""
        control = first == ".control" or control and first != ".endc"
        if control or first in ("", ".endc"):
            continue
        include = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if not include:
            yield line
            continue
        name = os.path.expandvars(include[1])
        other = path.parent / name if (path.parent / name).exists() else Path(name)
        if not other.exists():
            raise ValueError(f"{path}: the included file {name} is missing")
        if other.resolve() not in [one.resolve() for one in (*parents, path)]:
            yield from _deck_lines(other, (*parents, path))


def deck_cells(deck, cells):
    """The cells among `cells` that a deck instantiates, at its top level or through its own subcircuits."""
    own = {name.lower(): name for name in cells}
    uses, inside = {"": []}, [""]
    for line in _deck_lines(Path(deck)):
        words = re.split(r"(?i)\s+(?:params:|\S+\s*=)", line)[0].split()
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            inside.append(words[1].lower())
            uses.setdefault(inside[-1], [])
        elif first == ".ends" and len(inside) > 1:
            inside.pop()
        elif first[0] == "x" and len(words) > 1 and inside[-1] not in own:
            uses[inside[-1]].append(words[-1].lower())

    # a cell is a leaf here: the deck's own copy of it is replaced by the configuration's
    found, reached, todo = [], set(), list(uses[""])
    while todo:
        name = todo.pop(0)
        if name in own:
            found.append(own[name])
        elif name in uses and name not in reached:
            reached.add(name)
            todo += uses[name]
    return list(dict.fromkeys(found))


def describe(cells, drawn):
    """Words such as 'core extracted, bias and pgood schematic'."""
    extracted = [cell for cell in cells if cell in drawn]
    schematic = [cell for cell in cells if cell not in drawn]
    parts = []
    if extracted:
        parts.append(" and ".join(extracted) + " extracted")
    if schematic:
        parts.append(" and ".join(schematic) + " schematic")
    return ", ".join(parts)


def bench_cells(data, bench):
    """The cells that a bench simulates: its cell list, or for a deck the cells that the deck instantiates."""
    if "cell" in bench:
        return bench["cell"]
    if "deck" not in bench:
        raise ValueError(f"bench {bench['name']} names no cell and has no deck")
    library = [cell for table in data.get("library", []) for cell in table.get("cells", [])]
    found = deck_cells(bench["deck"], library)
    if not found:
        raise ValueError(f"the deck of bench {bench['name']} instantiates none of the cells {', '.join(library)}")
    return found


def drawn_cells(data):
    """The cells that run from their extraction: a layout or extracted key in [library] or their [[cell]]."""
    library = {key: value for table in data.get("library", []) for key, value in table.items()}
    names = [cell for cell in library.get("cells", [])] + [cell["name"] for cell in data.get("cell", [])]
    keys = {name: dict(library) for name in names}
    for cell in data.get("cell", []):
        keys[cell["name"]].update(cell)
    return {name for name, entry in keys.items() if entry.get("layout") or entry.get("extracted")}


def cell_sources(config):
    """For each row's words (its 'about'), the source of every cell its bench simulates.

    A cell with a layout runs from its extraction; any other from its schematic. signoff's
    own status says only 'on the schematic' once any cell of the bench lacks a layout, and
    nothing once every cell has one, so this names which.
    """
    data = load(config)
    drawn = drawn_cells(data)
    benches = {bench["name"]: bench_cells(data, bench) for bench in data.get("bench", [])}
    found = {}
    for row in data.get("spec", []):
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            continue  # a bench not built yet; a row measured on it fails in row_source
        found[row.get("about", row["name"])] = describe(benches[bench], drawn)
    return found


def row_source(row, sources):
    """The Source cell of one row: signoff's word, or the cells when a configuration is read."""
    word = source(row["Status"])
    if sources is None or row["Status"].startswith("not measured"):
        return word
    if row["Row"] not in sources:
        raise ValueError(f"row '{row['Row']}' is in no [[spec]] of the configuration on a listed bench")
    named = sources[row["Row"]]
    if (word == "schematic") != ("schematic" in named):
        raise ValueError(f"row '{row['Row']}' is {row['Status']} in signoff's table, but its bench runs {named}")
    return named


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
    parser.add_argument("--marker", default="results", help="the name in the file's start and end markers")
    args = parser.parse_args(argv)
    try:
        sources = cell_sources(args.config) if args.config else None
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as exc:
        print(f"{args.config}: {exc}", file=sys.stderr)
        return 1
    write = rst if args.readme.endswith(".rst") else markdown
    if write is rst:
        start, end = f".. {args.marker} start", f".. {args.marker} end"
    else:
        start, end = f"<!-- {args.marker} start -->", f"<!-- {args.marker} end -->"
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
