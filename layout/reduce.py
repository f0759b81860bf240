import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([munpf]?)")
JUNCTION = ("ad", "as", "pd", "ps")


class ReduceError(ValueError):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ReduceError(f"unparsed value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(fields, number):
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise ReduceError(f"line {number}: unparsed parameter {item!r}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l") + JUNCTION:
        if key not in params:
            raise ReduceError(f"line {number}: transistor without {key}")
    if int(value(params.get("m", "1"))) != 1 or int(value(params.get("ng", "1"))) != 1:
        raise ReduceError(f"line {number}: an extracted finger must have m=1 and ng=1")
    return params


# The kit's MOS models draw mismatch as sigma / sqrt(m w l), so one instance with m stands for
# its fingers' average, and Magic's junction areas are summed on each channel net before they
# are shared out. Capacitors and resistors are kept as extracted.
def reduce(text):
    """Fingers on the same four nets and size merged with m, shorted dummies dropped.

    Returns the netlist and (fingers read, instances written, dummies dropped).
    """
    lines = []
    groups = OrderedDict()
    read = dropped = 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) < 6 or not fields[0][0] in "Xx" or fields[5] not in MOS_MODELS:
            lines.append(line)
            continue
        params = parse_mos(fields, number)
        read += 1
        drain, gate, source, body = fields[1:5]
        if len({drain, gate, source, body}) == 1:
            dropped += 1
            continue
        first, second = sorted((drain, source))
        key = (fields[5], first, second, gate, body, value(params["w"]), value(params["l"]))
        # junction area and perimeter on each of the two channel nets
        swap = drain != first
        ad, as_, pd, ps = (value(params[name]) for name in JUNCTION)
        if swap:
            ad, as_, pd, ps = as_, ad, ps, pd
        if key not in groups:
            groups[key] = {"name": fields[0], "params": params, "count": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            lines.append(key)
        group = groups[key]
        group["count"] += 1
        for name, amount in zip(JUNCTION, (ad, as_, pd, ps)):
            group[name] += amount

    out = []
    for item in lines:
        if isinstance(item, str):
            out.append(item)
            continue
        model, first, second, gate, body, _, _ = item
        group = groups[item]
        count = group["count"]
        params = group["params"]
        extra = " ".join(f"{key}={text}" for key, text in params.items()
                         if key not in ("w", "l", "m", "ng") + JUNCTION)
        junction = " ".join(f"{name}={group[name] / count:.6g}" for name in JUNCTION)
        out.append(f"{group['name']} {first} {gate} {second} {body} {model} w={params['w']} "
                   f"l={params['l']} ng=1 m={count} {junction} {extra}".rstrip())
    return "\n".join(out) + "\n", (read, len(groups), dropped)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("source", help="Magic's extraction from signoff extract")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        text = Path(args.source).read_text()
        reduced, (read, written, dropped) = reduce(text)
    except (OSError, ReduceError) as exc:
        print(f"reduce: {exc}", file=sys.stderr)
        return 1
    if read == 0:
        print(f"reduce: {args.source} holds no transistor", file=sys.stderr)
        return 1
    Path(args.target).write_text("* reduced by layout/reduce.py from " + args.source + "\n" + reduced)
    print(f"reduce: {read} fingers into {written} instances, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
