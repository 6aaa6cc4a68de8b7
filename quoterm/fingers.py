"""Merge the parallel fingers of an extracted netlist into one device each.

Magic writes every finger of a drawn MOS as a device of its own, so the six
extracted blocks would hold some 2,000 PSP instances where the schematics hold
about 500, and each Newton iteration of a bench costs in proportion. Fingers
that share all four nets, the model and the length are exactly parallel in a
capacitance-only extraction, so they become one device with their widths,
areas and perimeters summed and ng set to their count, the form in which the
kit's model takes a multi-finger device with its areas given. RF devices
(rfmode=1) stay finger by finger, because the kit adds rgo once per instance.

    python -m quoterm.fingers build/extracted/CELL.spice build/extracted/CELL.merged.spice
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(words, line):
    found = {}
    for word in words:
        if "=" not in word:
            raise ValueError(f"a MOS line with a word that is no parameter: {line}")
        name, value = word.split("=", 1)
        found[name.lower()] = value
    return found


def merge(text):
    """The netlist with parallel fingers merged; returns (text, fingers merged, devices written)."""
    lines = joined_lines(text)
    out, groups = [], {}
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Xx" or words[5] not in MOS_MODELS:
            out.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = parameters(words[6:], line)
        if params.get("rfmode", "0") != "0" or "m" in params or "ng" in params or "l" not in params:
            out.append(line)
            continue
        # A finger's drain and source may be written either way round.
        if drain > source:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        rest = tuple(sorted((name, value) for name, value in params.items() if name not in SUMMED + ("l",)))
        key = (drain, gate, source, bulk, model, number(params["l"]), rest)
        if key not in groups:
            groups[key] = {"name": words[0], "index": len(out), "fingers": 0, "l": params["l"],
                           **{name: 0.0 for name in SUMMED}}
            out.append(None)
        group = groups[key]
        group["fingers"] += 1
        for name in SUMMED:
            group[name] += number(params.get(name, "0"))

    for (drain, gate, source, bulk, model, _, rest), group in groups.items():
        sums = " ".join(f"{name}={group[name]:.6g}" for name in ("ad", "pd", "as", "ps", "w"))
        extra = "".join(f" {name}={value}" for name, value in rest)
        out[group["index"]] = (f"{group['name']} {drain} {gate} {source} {bulk} {model} {sums} "
                               f"l={group['l']} ng={group['fingers']}{extra}")
    fingers = sum(group["fingers"] for group in groups.values())
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python -m quoterm.fingers EXTRACTED.spice MERGED.spice")
    with open(argv[1]) as handle:
        text = handle.read()
    if ".subckt" not in text.lower():
        raise SystemExit(f"{argv[1]}: no subcircuit in the extracted netlist")
    merged, fingers, devices = merge(text)
    with open(argv[2], "w") as handle:
        handle.write(f"* written by python -m quoterm.fingers from {argv[1]}: parallel fingers merged\n")
        handle.write(merged)
    print(f"{argv[2]}: {fingers} fingers merged into {devices} devices")


if __name__ == "__main__":
    main(sys.argv)
