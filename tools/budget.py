"""Error budget and gain and noise figure against temperature, from the model bench's block simulations.

Writes build/budget/budget.md and budget.json, and doc/images/datasheet_temperature.png. The offset
table reads the samples that `make yield` left.
"""

import argparse
import datetime
import json
import math
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from quoterm import model  # noqa: E402

CONFIG = "signoff/quoterm.toml"
CORNERS = ["tt", "ss_hot", "ss_hot_wcs", "ss_cold", "ff_cold"]
TEMPERATURES = [-20, 10, 40, 70, 100]
OUT = ROOT / "build" / "budget"
PLOT = ROOT / "doc" / "images" / "datasheet_temperature.png"
CONTRIBUTORS = ROOT / "build" / "yield" / "contributors.json"
NOISE = 500e6


class BudgetError(Exception):
    pass


def simulate(jobs, folder, at=None):
    command = ["signoff", "sim", "-j", str(jobs), "--out", str(folder), CONFIG, "model", "--corner", ",".join(CORNERS)]
    if at:
        command += ["--at", at]
    print("running", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder).mkdir(parents=True, exist_ok=True)
    (folder / "signoff_sim.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BudgetError(f"{' '.join(command)} failed, see {folder / 'signoff_sim.log'}")


def records(folder, expected, key):
    """Every model.json under a run folder, by key(record); each expected key exactly once."""
    found = {}
    for path in sorted((folder / "spec" / "model").glob("*/model.json")):
        record = json.loads(path.read_text())
        if key(record) in found:
            raise BudgetError(f"{key(record)} appears twice under {folder}")
        found[key(record)] = record
    missing = [name for name in expected if name not in found]
    if missing or len(found) != len(expected):
        raise BudgetError(f"under {folder}, expected {expected}, found {sorted(found)}")
    return found


def rebuild(record):
    """The model's two halves from the parameters a bench run recorded."""
    values = {name: entry["value"] for name, entry in record["parameters"].items()}
    stage = model.Stage1(**{name: values[name] for name in model.Stage1.__dataclass_fields__})
    load = model.NextStage(**{name: values[name] for name in model.NextStage.__dataclass_fields__})
    return stage, load


def noise_table(record):
    """Each source's share of the o1 noise at 500 MHz, and the noise factor it adds."""
    stage, load = rebuild(record)
    parts = model.noise_contributions(stage, load, NOISE, record["temperature"])
    total = sum(parts.values())
    rows = {name: {"share_percent": 100 * value / total, "added_factor": value / parts["source"]}
            for name, value in parts.items()}
    return rows, model.decibels(total / parts["source"])


def gain_table(record):
    """Sdd21 at 100 MHz in dB as its low-frequency factors plus the roll-off at 100 MHz."""
    stage, load = rebuild(record)
    rows = model.gain_budget(stage, load)
    low = 20 * math.log10(abs(model.sdd21(stage, load, 1.0)))
    at_100 = 20 * math.log10(abs(model.sdd21(stage, load, 100e6)))
    rows["roll-off at 100 MHz"] = at_100 - low
    return rows, at_100


OFFSET_SHARES = {"M1 pair": "vos_pair1_mv", "RL1": "vos_rl1_mv", "stage 2": "vos_stage2_mv",
                 "DAC at code 16": "vos_dac_mv", "output stage": "vos_stage3_mv"}


def offset_rows(contributors, corner):
    """Pin-referred offset sigma at 27 C of each share, from the offset_pairs samples."""
    try:
        shares = contributors[corner]
        rows = {name: shares[key]["27C"]["sigma"] for name, key in OFFSET_SHARES.items()}
        total = shares["vos_total_mv"]["27C"]["sigma"]
    except KeyError as missing:
        raise BudgetError(f"contributors.json has no {missing} for {corner}")
    return rows, model.offset_sigma(rows), total


def provenance():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0:
        raise BudgetError("git rev-parse failed, so the run cannot be named")
    return commit.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def markdown(corners, sweep, contributors, run):
    lines = ["# quoterm error budget, from the model", "",
             f"Made by tools/budget.py under `make datasheet` ({run['command']}) on {run['date']} at commit "
             f"{run['commit']}.", ""]

    typical = corners["tt"]
    worst_noise = max(corners.values(), key=lambda record: record["model"]["nf_db"])
    worst_gain = min(corners.values(), key=lambda record: record["model"]["s21_db"])

    lines += [f"## Noise at 500 MHz, typical and {worst_noise['corner']}", "",
              "| Source | tt share of o1 noise | tt added F | "
              f"{worst_noise['corner']} share | {worst_noise['corner']} added F |", "|---|---|---|---|---|"]
    typical_rows, typical_nf = noise_table(typical)
    worst_rows, worst_nf = noise_table(worst_noise)
    for name in typical_rows:
        lines.append(f"| {name} | {typical_rows[name]['share_percent']:.1f}% | {typical_rows[name]['added_factor']:.3f} | "
                     f"{worst_rows[name]['share_percent']:.1f}% | {worst_rows[name]['added_factor']:.3f} |")
    lines += [f"| NF, model | {typical_nf:.2f} dB | | {worst_nf:.2f} dB | |",
              f"| NF, transistors | {typical['transistors']['nf_db']:.2f} dB | | "
              f"{worst_noise['transistors']['nf_db']:.2f} dB | |", ""]

    lines += [f"## Gain at 100 MHz, typical and {worst_gain['corner']}", "",
              f"| Factor | tt | {worst_gain['corner']} |", "|---|---|---|"]
    typical_gain, typical_s21 = gain_table(typical)
    worst_gain_rows, worst_s21 = gain_table(worst_gain)
    for name in typical_gain:
        lines.append(f"| {name} | {typical_gain[name]:+.2f} dB | {worst_gain_rows[name]:+.2f} dB |")
    lines += [f"| Sdd21, model | {typical_s21:.2f} dB | {worst_s21:.2f} dB |",
              f"| Sdd21, transistors | {typical['transistors']['s21_db']:.2f} dB | "
              f"{worst_gain['transistors']['s21_db']:.2f} dB |", ""]

    worst_offset = max(contributors, key=lambda corner: contributors[corner]["vos_total_mv"]["27C"]["sigma"])
    typical_offset, typical_sum, typical_total = offset_rows(contributors, "tt")
    worst_rows_offset, worst_sum, worst_total = offset_rows(contributors, worst_offset)
    lines += [f"## Offset before trim at 27 °C, typical and {worst_offset}", "",
              "Sigmas over the 30 samples of `make yield` (build/yield/contributors.json), referred to the pins. "
              "The shares are drawn independently, so their sum in power stands beside the whole block's own sigma.",
              "", f"| Share | tt sigma | {worst_offset} sigma |", "|---|---|---|"]
    for name in typical_offset:
        lines.append(f"| {name} | {typical_offset[name]:.3f} mV | {worst_rows_offset[name]:.3f} mV |")
    lines += [f"| Sum in power | {typical_sum:.3f} mV | {worst_sum:.3f} mV |",
              f"| Whole block, same samples | {typical_total:.3f} mV | {worst_total:.3f} mV |", ""]

    lines += ["## Gain and noise figure against temperature", "",
              "| Corner | Temperature | Sdd21 model | Sdd21 transistors | NF model | NF transistors | NF error |",
              "|---|---|---|---|---|---|---|"]
    for (corner, temperature), record in sorted(sweep.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1])):
        lines.append(f"| {corner} | {temperature:.0f} °C | {record['model']['s21_db']:.2f} dB | "
                     f"{record['transistors']['s21_db']:.2f} dB | {record['model']['nf_db']:.2f} dB | "
                     f"{record['transistors']['nf_db']:.2f} dB | {record['model']['nf_db'] - record['transistors']['nf_db']:+.3f} dB |")
    return "\n".join(lines) + "\n"


def plot(sweep, run):
    figure, (gain_axis, noise_axis) = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100)
    for corner in CORNERS:
        points = sorted((temperature, record) for (name, temperature), record in sweep.items() if name == corner)
        temperatures = [temperature for temperature, _ in points]
        line, = gain_axis.plot(temperatures, [record["model"]["s21_db"] for _, record in points], label=corner)
        gain_axis.plot(temperatures, [record["transistors"]["s21_db"] for _, record in points], "o",
                       color=line.get_color(), markersize=3)
        noise_axis.plot(temperatures, [record["model"]["nf_db"] for _, record in points], color=line.get_color())
        noise_axis.plot(temperatures, [record["transistors"]["nf_db"] for _, record in points], "o",
                        color=line.get_color(), markersize=3)
    gain_axis.axhline(12, color="grey", linewidth=0.8, linestyle="--")
    noise_axis.axhline(6.5, color="grey", linewidth=0.8, linestyle="--")
    gain_axis.set(xlabel="temperature (°C)", ylabel="Sdd21 at 100 MHz (dB)")
    noise_axis.set(xlabel="temperature (°C)", ylabel="NF at 500 MHz (dB)")
    gain_axis.legend(fontsize=7)
    for axis in (gain_axis, noise_axis):
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"quoterm, make datasheet, {run['commit']}: model lines, transistor dots", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOT)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="tables and plot again from the last run's folders")
    options = parser.parse_args(argv)

    if not CONTRIBUTORS.exists():
        sys.exit(f"budget: {CONTRIBUTORS} is missing; run make yield first")
    at = "temp=" + ",".join(str(temperature) for temperature in TEMPERATURES)
    try:
        if options.reuse:
            run = json.loads((OUT / "budget.json").read_text())["run"]
        else:
            run = {"date": datetime.date.today().isoformat(), "commit": provenance(),
                   "command": f"signoff sim model at the five corners, then again at {at}"}
            simulate(options.jobs, OUT / "corners")
            simulate(options.jobs, OUT / "sweep", at)
        corners = records(OUT / "corners", CORNERS, lambda record: record["corner"])
        sweep = records(OUT / "sweep", [(corner, float(t)) for corner in CORNERS for t in TEMPERATURES],
                        lambda record: (record["corner"], record["temperature"]))
        text = markdown(corners, sweep, json.loads(CONTRIBUTORS.read_text()), run)
    except (BudgetError, KeyError, OSError, ValueError) as problem:
        sys.exit(f"budget: {problem}")

    (OUT / "budget.md").write_text(text)
    summary = {"run": run,
               "corners": {record["corner"]: {"model": record["model"], "transistors": record["transistors"],
                                              "noise": noise_table(record)[0], "gain": gain_table(record)[0]}
                           for record in corners.values()},
               "sweep": [{"corner": corner, "temperature": temperature, "model": record["model"],
                          "transistors": record["transistors"]} for (corner, temperature), record in sweep.items()]}
    (OUT / "budget.json").write_text(json.dumps(summary, indent=1) + "\n")
    plot(sweep, run)
    print(f"wrote {OUT / 'budget.md'}, {OUT / 'budget.json'} and {PLOT}")


if __name__ == "__main__":
    main(sys.argv[1:])
