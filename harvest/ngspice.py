import os
import re
import subprocess
from pathlib import Path

import numpy as np

# Lines that void a run. A failed operating point turns into a transient one silently,
# which leaves latches and the beta multiplier in an arbitrary state, so it voids a run too.
# KLU warns of a singular matrix on the first Newton step where off switches isolate a node
# and then recovers by gmin stepping, so that warning is not fatal; a run that does not
# recover aborts or comes short of its points. A nodeset or .ic on a net that is not there
# is fatal, because ngspice only warns and goes on from the wrong state.
TRANSIENT_OP = re.compile(r"transient op started", re.IGNORECASE)
FATAL = [
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"non-existent node", re.IGNORECASE),
]

# Inner nets of the core's schematic blocks in a deck, from the level above (xh.xcore.xrect.v1).
# Nodes inside the kit's own subcircuits (xcore.x0.dt) keep their dots in an extraction too.
CORE_NET = re.compile(r"\b(xcore)\.((?:xrect|xlim)(?:\.[A-Za-z0-9_]+)+)")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def project_root():
    return Path(__file__).resolve().parent.parent


def header_lines():
    """The corner and netlist lines that signoff hands to a command bench."""
    lines = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(key)
        if not path or not Path(path).is_file():
            raise SimulationError(f"{key} is not set to a file")
        lines.append(f".include {path}")
    return lines


def core_is_flat(netlist_text):
    """True for an extracted core, which is one flat subcircuit with no xrect instance."""
    if not re.search(r"^\s*\.subckt\s+core\b", netlist_text, re.IGNORECASE | re.MULTILINE):
        raise SimulationError("the netlist holds no core subcircuit")
    return not re.search(r"^\s*xrect\s", netlist_text, re.IGNORECASE | re.MULTILINE)


def localize(deck, flat):
    """Name the core's inner nets as the netlist does: an extraction joins levels with '_'."""
    if not flat:
        return deck
    return CORE_NET.sub(lambda match: match.group(1) + "." + match.group(2).replace(".", "_"), deck)


def netlist_is_flat():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        return False
    return core_is_flat(Path(path).read_text(errors="replace"))


def run(deck, folder, name, timeout=3600, transient_op_ok=False):
    """Run one batch deck in folder; return its output, stdout and then stderr, or raise.

    transient_op_ok lets an operating point that ngspice found by its pseudo-transient
    fallback stand, for sweeps whose measure checks the state it starts from.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    error_path = folder / f"{name}.err"
    deck_path.write_text(localize(deck, netlist_is_flat()))
    # The kit's OSDI models write warnings to stderr mid-line, so the two streams go to two
    # files; in one file they split the figures that ngspice prints.
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        try:
            proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                  stderr=errors, timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            raise SimulationError(f"{deck_path} timed out after {timeout} s") from exc
    text = log_path.read_text(errors="replace")
    check_log(text, str(log_path), transient_op_ok)
    error_text = error_path.read_text(errors="replace")
    check_log(error_text, str(error_path), transient_op_ok)
    text = text + "\n" + error_text
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exited {proc.returncode} on {deck_path}")
    return text


def check_log(text, where="log", transient_op_ok=False):
    patterns = FATAL if transient_op_ok else FATAL + [TRANSIENT_OP]
    for line in text.splitlines():
        for pattern in patterns:
            if pattern.search(line):
                raise SimulationError(f"{where}: {line.strip()}")


def transient_ops(text):
    return len(TRANSIENT_OP.findall(text))


def figures(text):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def read_wrdata(path, columns, monotonic=True):
    """Read an ngspice wrdata file of `columns` vectors that share one scale.

    wrdata writes a scale and value pair for each vector, so a file of n vectors has
    2 n numbers a row. Returns the scale and an array of shape (columns, rows).
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError as exc:
            raise SimulationError(f"{path}:{number}: unparsed line") from exc
        if len(values) != 2 * columns:
            raise SimulationError(f"{path}:{number}: {len(values)} fields, expected {2 * columns}")
        rows.append(values)
    if len(rows) < 2:
        raise SimulationError(f"{path} holds fewer than two points")
    data = np.array(rows)
    scale = data[:, 0]
    if monotonic and np.any(np.diff(scale) < 0):
        raise SimulationError(f"{path}: the scale is not monotonic")
    return scale, data[:, 1::2].T


def fill(text, values, header=True):
    """A deck with each named `.param NAME=...` line set to its value, and the corner's
    header and netlist included under the title line.

    Every name must stand on exactly one .param line of its own, so a deck that lost a
    parameter fails instead of running at its default.
    """
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.IGNORECASE | re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise SimulationError(f"the deck must hold exactly one '.param {name}=' line")
        number = f"{value:.12g}" if isinstance(value, float) else str(value)
        text = pattern.sub(lambda _: f".param {name}={number}", text)
    if not header:
        return text
    title, _, body = text.partition("\n")
    return "\n".join([title] + header_lines() + [body])


def set_method(text, method):
    """The deck with its one `.options method=...` line set to method (gear or trap)."""
    pattern = re.compile(r"^\.options\s+method=\w+", re.IGNORECASE | re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise SimulationError("the deck must hold exactly one '.options method=' line")
    return pattern.sub(f".options method={method}", text)


def run_template(deck, values, folder, name, data, lines=(), method=None, transient_op_ok=False):
    """Run a bench deck of benches/ filled with values, its wrdata file renamed NAME.dat.

    The deck writes `data` exactly once; lines go in under the title (a .model card).
    Returns the path of the data file.
    """
    text = fill((project_root() / deck).read_text(), values)
    if method is not None:
        text = set_method(text, method)
    if text.count(f"wrdata {data} ") != 1:
        raise SimulationError(f"{deck} must write {data} exactly once")
    title, _, body = text.partition("\n")
    text = "\n".join([title, *lines, body]).replace(f"wrdata {data} ", f"wrdata {name}.dat ")
    path = Path(folder) / f"{name}.dat"
    path.unlink(missing_ok=True)
    run(text, folder, name, transient_op_ok=transient_op_ok)
    return path
