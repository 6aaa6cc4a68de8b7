"""Merge the parallel fingers of an extracted netlist back into the schematic's instances.

Magic writes every finger of a drawn MOS as a device of its own, so the six
extracted blocks would hold about 2,300 PSP instances where the merged
netlists hold about 500, and each Newton iteration of a bench costs roughly in
proportion. Fingers
that share all four nets, the model and the length are exactly parallel in a
capacitance-only extraction, so they are merged with their widths, areas and
perimeters summed and ng set to their count, the form in which the kit's model
takes a multi-finger device with its areas given.

The kit draws a length and a width error once per instance, unscaled by size,
so the number of instances sets the mismatch that a group of fingers carries.
Each group is therefore cut into as many devices as the schematic has
instances on the same nets, model and length, each with that instance's
fingers and name. A group with no such instances must be a dummy (gate, drain and
source on one net) and becomes one device. RF devices (rfmode=1) stay finger
by finger, because the kit adds rgo once per instance.

    python -m quoterm.fingers EXTRACTED.spice SCHEMATIC.spice MERGED.spice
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


def mos_line(line):
    """(drain, gate, source, bulk, model, parameters) of a MOS instance line, else None."""
    words = line.split(";")[0].split()
    if len(words) < 6 or words[0][0] not in "Xx" or words[5] not in MOS_MODELS:
        return None
    return (*words[1:6], parameters(words[6:], line))


def net_key(drain, gate, source, bulk, model, length):
    return (tuple(sorted((drain, source))), gate, bulk, model, round(number(length) * 1e9, 3))


def schematic_instances(text, cell):
    """Finger counts of the cell's instances, by nets, model and length."""
    found, inside = {}, False
    for line in joined_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and (device := mos_line(line)):
            drain, gate, source, bulk, model, params = device
            if params.get("rfmode", "0") != "0":
                continue
            fingers = int(number(params.get("ng", "1")) + 0.5)
            name = line.split()[0]
            found.setdefault(net_key(drain, gate, source, bulk, model, params["l"]), []).append((name, fingers))
    if not found:
        raise ValueError(f"no MOS instance of {cell} in the schematic")
    return found


def merge(text, instances):
    """The netlist with parallel fingers merged as the schematic's instances are; returns (text, fingers, devices)."""
    out, groups = [], {}
    for line in joined_lines(text):
        device = mos_line(line)
        if device is None:
            out.append(line)
            continue
        drain, gate, source, bulk, model, params = device
        if params.get("rfmode", "0") != "0" or "m" in params or "ng" in params or "l" not in params:
            out.append(line)
            continue
        # A finger's drain and source may be written either way round.
        if drain > source:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        rest = tuple(sorted((name, value) for name, value in params.items() if name not in SUMMED + ("l",)))
        key = (drain, gate, source, bulk, model, params["l"], rest)
        if key not in groups:
            groups[key] = {"name": line.split()[0], "index": len(out), "fingers": []}
            out.append(None)
        groups[key]["fingers"].append({name: number(params.get(name, "0")) for name in SUMMED})

    # Each merged device takes its schematic instance's name, so a bench can
    # probe it as it would the schematic's; a dummy keeps Magic's.
    taken = {line.split()[0].lower() for line in out if line and line.split() and line[0] not in "*."}
    devices = 0
    for (drain, gate, source, bulk, model, length, rest), group in groups.items():
        fingers = group["fingers"]
        parts = instances.get(net_key(drain, gate, source, bulk, model, length))
        if parts is None:
            if not drain == gate == source:
                raise ValueError(f"{len(fingers)} fingers {group['name']} on {drain} {gate} {source} {bulk} "
                                 f"({model}, l={length}) match no schematic instance and are no dummy")
            parts = [(group["name"], len(fingers))]
        elif sum(size for _, size in parts) != len(fingers):
            raise ValueError(f"{len(fingers)} fingers {group['name']} on {drain} {gate} {source} {bulk} "
                             f"against {sum(size for _, size in parts)} in the schematic's instances")
        elif any(name.lower() in taken for name, _ in parts):
            raise ValueError(f"a schematic instance of {', '.join(name for name, _ in parts)} shares its name "
                             f"with an element of the extraction")
        extra = "".join(f" {name}={value}" for name, value in rest)
        lines, start = [], 0
        for name, size in parts:
            chunk = fingers[start:start + size]
            start += size
            sums = " ".join(f"{key}={sum(finger[key] for finger in chunk):.6g}"
                            for key in ("ad", "pd", "as", "ps", "w"))
            lines.append(f"{name} {drain} {gate} {source} {bulk} {model} {sums} l={length} ng={size}{extra}")
        out[group["index"]] = "\n".join(lines)
        devices += len(parts)
    merged = sum(len(group["fingers"]) for group in groups.values())
    return "\n".join(out) + "\n", merged, devices


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: python -m quoterm.fingers EXTRACTED.spice SCHEMATIC.spice MERGED.spice")
    extracted_path, schematic_path, out_path = argv[1:]
    with open(extracted_path) as handle:
        text = handle.read()
    cells = [line.split()[1] for line in joined_lines(text) if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if len(cells) != 1:
        raise SystemExit(f"{extracted_path}: {len(cells)} subcircuits where the extraction has one")
    with open(schematic_path) as handle:
        instances = schematic_instances(handle.read(), cells[0])
    merged, fingers, devices = merge(text, instances)
    with open(out_path, "w") as handle:
        handle.write(f"* written by python -m quoterm.fingers from {extracted_path}: parallel fingers merged "
                     f"as the instances of {schematic_path}\n")
        handle.write(merged)
    print(f"{out_path}: {fingers} fingers merged into {devices} devices")


if __name__ == "__main__":
    main(sys.argv)
