"""Run the crossing conditions through signoff and tabulate every printed figure, failures too."""

import argparse
import csv
import datetime
import pathlib
import re
import shlex
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/crossings/quoterm_crossings.toml"
BENCHES = ["function", "sparam", "noise", "stability", "startup", "trim_steps", "powerdown"]
OUT = "build/crossings"


def conditions(config):
    """The configuration's own corners, in file order, without those of its includes."""
    return tomllib.loads((ROOT / config).read_text())["corner"]


def parse(output, benches, corners, missing="no line from signoff for this run"):
    """Figures and failures per (bench, condition) from the lines `signoff sim` prints.

    A run prints "BENCH CONDITION: a=1, b=2", or "BENCH CONDITION temp=27.0: ..."
    under --at, or "BENCH CONDITION: message" when it failed. A setting that is
    the condition's own is dropped, and any other is kept beside the figure's
    name. A run that printed nothing is a failure too, so every pair gets a result.
    """
    own = {corner["name"]: {"temp": float(corner["temp"]), "vdd": float(corner["vdd"])} for corner in corners}
    names = [re.escape(name) for name in own]
    pattern = re.compile(rf"^({'|'.join(benches)}) ({'|'.join(names)})((?: [\w.]+=[^\s:]+)*): (.*)$")
    figures, failures = {}, {}
    for line in output.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        bench, name, settings, rest = match.groups()
        others = []
        for setting in settings.split():
            key, _, value = setting.partition("=")
            try:
                if own[name].get(key) == float(value):
                    continue
            except ValueError:
                pass
            others.append(setting)
        at = " ".join(others)

        pairs = re.findall(r"(\w+)=(\S+?)(?:,|$)", rest)
        if pairs and ", ".join(f"{figure}={value}" for figure, value in pairs) == rest.strip():
            figures.setdefault((bench, name), []).extend((figure, at, value) for figure, value in pairs)
        else:
            failures[(bench, name)] = f"{at}: {rest.strip()}" if at else rest.strip()
    for bench in benches:
        for name in own:
            if (bench, name) not in figures and (bench, name) not in failures:
                failures[(bench, name)] = missing
    return figures, failures


def describe(corner):
    passives = "/".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
    return f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C, res/cap/hbt {passives}"


def write_csv(path, benches, corners, figures, failures):
    with open(path, "w", newline="") as file:
        table = csv.writer(file)
        table.writerow(["condition", "bench", "figure", "at", "value", "status"])
        for corner in corners:
            for bench in benches:
                key = (bench, corner["name"])
                if key in failures:
                    table.writerow([corner["name"], bench, "", "", "", f"failed: {failures[key]}"])
                for figure, at, value in figures.get(key, []):
                    table.writerow([corner["name"], bench, figure, at, value, "ok"])


def write_markdown(path, benches, corners, figures, failures, header, rows):
    names = [corner["name"] for corner in corners]
    lines = header + ["", "| Condition | Process, supply, temperature, passives |", "|---|---|"]
    lines += [f"| {corner['name']} | {describe(corner)} |" for corner in corners]
    lines += ["", "| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for bench in benches:
        order = []
        for name in names:
            for figure, at, _ in figures.get((bench, name), []):
                if (figure, at) not in order:
                    order.append((figure, at))
        if not order:
            lines.append(f"| {bench} | " + " | ".join(["failed"] * len(names)) + " |")
        for figure, at in order:
            cells = []
            for name in names:
                values = [value for printed, setting, value in figures.get((bench, name), [])
                          if (printed, setting) == (figure, at)]
                cells.append(", ".join(values) if values else ("failed" if (bench, name) in failures else "not printed"))
            label = f"{bench}.{figure}" + (f" ({at})" if at else "")
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
    if rows:
        lines += ["", "The specification's rows over these conditions, which are not its corners:", ""]
        lines += [f"- {row}" for row in rows]
    if failures:
        lines += ["", "Failed runs:", ""]
        lines += [f"- {bench} at {name}: {message}" for (bench, name), message in sorted(failures.items())]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=2, help="cores for signoff (default 2)")
    options = parser.parse_args()

    corners = conditions(CONFIG)
    out = ROOT / OUT
    out.mkdir(parents=True, exist_ok=True)

    # The trim rows carry their own temperatures (-20 and 100 C), which would
    # move trim_steps off the condition. Conditions that share a temperature
    # therefore run together, with --at holding it. --samples 0 leaves out the
    # mismatch rows, which would rerun trim_steps 30 times at each condition.
    groups = {}
    for corner in corners:
        groups.setdefault(corner["temp"], []).append(corner["name"])
    started = datetime.datetime.now().astimezone()
    output, commands = "", []
    for temperature, names in groups.items():
        command = ["signoff", "sim", "-j", str(options.j), "--samples", "0", "--out",
                   f"{OUT}/signoff/temp_{temperature}", CONFIG, *BENCHES, "--corner", ",".join(names),
                   "--at", f"temp={temperature}"]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output += f"$ {shlex.join(command)}\n{done.stdout}{done.stderr}exit {done.returncode}\n\n"
        commands.append((command, done.returncode))
    finished = datetime.datetime.now().astimezone()
    (out / "signoff.log").write_text(output)

    figures, failures = parse(output, BENCHES, corners, "no line from signoff for this run")
    revision = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    header = ["# quoterm crossings", "",
              f"Run from {started:%Y-%m-%d %H:%M} to {finished:%H:%M %Z} on "
              f"{revision.stdout.strip() or 'an unknown revision'} with these commands:", ""]
    header += [f"- `{shlex.join(command)}` (exit {code})" for command, code in commands]
    header += ["", f"Figures are as `signoff sim` printed them, and its output is kept in {OUT}/signoff.log. "
               "A row of the specification missed at a condition also makes signoff exit 1. "
               + ("Runs that failed are listed at the end." if failures else "No run failed.")]
    netlists = sorted({line for line in output.splitlines() if line.startswith("Not a sign-off.")})
    header += [""] + [f"signoff's note on the netlists: {line}" for line in netlists]
    rows = [line for line in output.splitlines() if line.startswith("row ")]
    write_csv(out / "figures.csv", BENCHES, corners, figures, failures)
    write_markdown(out / "table.md", BENCHES, corners, figures, failures, header, rows)
    print((out / "table.md").read_text())
    if failures:
        sys.exit(f"crossings: {len(failures)} of {len(BENCHES) * len(corners)} runs failed, listed in {OUT}/table.md")


if __name__ == "__main__":
    main()
