"""Merge the parallel MOS fingers of a Magic extraction into one device each.

Fingers with the same model, W, L, gate, bulk and pair of source and drain nets
become one instance with the finger's W and m = N. The junction area and perimeter
of every finger are summed per net and divided by N, so each net keeps its total
junction. Every other line, the parasitic capacitors among them, is written as read.
"""
import argparse
import collections
import pathlib
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("ad", "pd", "as", "ps")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)$")


class MergeError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """Name, nodes (d g s b), model and parameters of a MOS instance, or None."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        key, sep, text = word.partition("=")
        if not sep:
            raise MergeError(f"stray word {word!r} in {line!r}")
        params[key.lower()] = text
    if "m" in params or "ng" in params and value(params["ng"]) != 1:
        raise MergeError(f"already merged: {line!r}")
    return words[0], words[1:5], words[5], params


def merge(text):
    lines = joined_lines(text)
    groups = collections.OrderedDict()
    placed = []
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            placed.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = mos
        for key in JUNCTION:
            params.setdefault(key, "0")
        shape = tuple(sorted((key, text) for key, text in params.items() if key not in JUNCTION))
        key = (model, gate, bulk, frozenset((drain, source)), shape)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate,
                           "bulk": bulk, "model": model, "shape": shape, "count": 0,
                           "area": collections.Counter(), "perimeter": collections.Counter()}
            placed.append(key)
        group = groups[key]
        group["count"] += 1
        group["area"][drain] += value(params["ad"])
        group["area"][source] += value(params["as"])
        group["perimeter"][drain] += value(params["pd"])
        group["perimeter"][source] += value(params["ps"])

    out = []
    for item in placed:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        count = group["count"]
        drain, source = group["drain"], group["source"]
        # A shorted dummy has both junctions on one net.
        share = 2 * count if drain == source else count
        junction = (f"ad={group['area'][drain] / share:.9g} pd={group['perimeter'][drain] / share:.9g} "
                    f"as={group['area'][source] / share:.9g} ps={group['perimeter'][source] / share:.9g}")
        shape = " ".join(f"{key}={text}" for key, text in group["shape"])
        out.append(f"{group['name']} {drain} {group['gate']} {source} {group['bulk']} {group['model']} "
                   f"{junction} {shape} m={count}")
    return "\n".join(out) + "\n", sum(g["count"] for g in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="per-finger extraction")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        text, fingers, devices = merge(pathlib.Path(args.netlist).read_text())
    except MergeError as error:
        sys.exit(f"{args.netlist}: {error}")
    if devices == 0:
        sys.exit(f"{args.netlist}: no MOS device found")
    pathlib.Path(args.output).write_text(text)
    print(f"{args.output}: {fingers} MOS fingers merged into {devices} devices")


if __name__ == "__main__":
    main()
