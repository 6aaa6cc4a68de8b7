"""Offset trim yield over 1000 seeds a corner, drawn from the block shares of the offset_pairs samples."""

import argparse
import datetime
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib
import zlib

import numpy as np
from scipy.stats import beta

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "yield" / "runs"
OUTPUT = ROOT / "build" / "yield"
CONFIG = ROOT / "signoff" / "quoterm.toml"
LIMITS = ROOT / "signoff" / "quoterm.limits.toml"
BENCH = "offset_pairs"
SAMPLES = 30
SEEDS = 1000
SEED = 1

BITS = 5
# offset_pairs measures every share at code 16. The code is centred, so that
# offset lies half a step below the untrimmed midpoint between codes 15 and 16.
SHARE_CODE = 16
TEMPERATURES = {"": 27, "_cold": -20, "_hot": 100}
TRIM = ""
HELD = ("_cold", "_hot")

SHARES = ["vos_total_mv", "vos_stage1_mv", "vos_rl1_mv", "vos_pair1_mv", "vos_stage2_mv", "vos_dac_mv",
          "vos_stage3_mv", "vos_sum_mv", "step_up_mv", "step_down_mv", "step_mv", "rf_ua"]
FIGURES = [f"{name}{suffix}" for suffix in TEMPERATURES for name in SHARES]
STEPS = ["step_up_mv", "step_down_mv", "step_mv"]

# Blocks drawn independently of each other. The DAC's offset at code 16 and
# the step come from the same unit sources, so they are drawn together.
BLOCKS = {
    "stage1": ["vos_stage1_mv"],
    "stage2": ["vos_stage2_mv"],
    "stage3": ["vos_stage3_mv"],
    "dac": ["vos_dac_mv", "step_mv"],
}
BUDGET = ["vos_total_mv", "vos_stage1_mv", "vos_rl1_mv", "vos_pair1_mv", "vos_stage2_mv", "vos_dac_mv",
          "vos_stage3_mv", "vos_sum_mv", "step_mv"]


# Reading the samples

def read_log(text):
    """The figures that one run printed; a line that is not 'name = number' or a missing figure is an error."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not found:
            raise ValueError(f"unexpected line {line.strip()!r}")
        name, word = found.groups()
        if name in values:
            raise ValueError(f"{name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} = {word} is not finite")
        values[name] = value
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    return values


def slip_window(window):
    """Steps that can be real: within a factor of the square root of two of the rows' window centre.

    The bounds sit halfway, on a log scale, between that centre and twice or
    half of it, so a step taken twice too large or too small falls outside,
    while a real step a little outside the rows' window stays in and is reported.
    """
    centre = math.sqrt(window[0] * window[1])
    return centre / math.sqrt(2), centre * math.sqrt(2)


def check_steps(values, window):
    """Every step must be plausible; a slip of a factor of two lands outside."""
    low, high = slip_window(window)
    for suffix in TEMPERATURES:
        for name in STEPS:
            value = values[f"{name}{suffix}"]
            if not low <= value <= high:
                raise ValueError(f"{name}{suffix} = {value} mV is not a trim step: outside {low:.3f} to {high:.3f} mV")


def steps_outside(samples, window):
    """Each step of the samples outside the trim step rows' window, as (sample, figure, value)."""
    low, high = window
    return [(index, f"{name}{suffix}", sample[f"{name}{suffix}"]) for index, sample in enumerate(samples, start=1)
            for suffix in TEMPERATURES for name in STEPS if not low <= sample[f"{name}{suffix}"] <= high]


def sample_folder(runs, corner, sample):
    return runs / "spec" / BENCH / f"{corner}_sample_{sample}"


def read_corner(runs, corner, window, samples=SAMPLES):
    """Every sample of one corner, in order; a missing or garbled one stops the analysis."""
    found = []
    for sample in range(1, samples + 1):
        log = sample_folder(runs, corner, sample) / "command.log"
        try:
            values = read_log(log.read_text())
            check_steps(values, window)
        except (OSError, ValueError) as problem:
            raise ValueError(f"{corner} sample {sample}: {problem} ({log})") from None
        found.append(values)
    return found


# The model

def fit(samples, names):
    """Mean and covariance of the named figures over the samples."""
    data = np.array([[sample[name] for name in names] for sample in samples])
    return data.mean(axis=0), np.atleast_2d(np.cov(data, rowvar=False))


def contributors(samples):
    """Each block's figures at every temperature with their mean and covariance."""
    found = {}
    for block, shares in BLOCKS.items():
        names = [f"{name}{suffix}" for name in shares for suffix in TEMPERATURES]
        mean, covariance = fit(samples, names)
        found[block] = {"names": names, "mean": mean, "covariance": covariance}
    return found


def draw(blocks, seeds=SEEDS, seed=SEED):
    """Per seed, the offset and the step at each temperature, in mV.

    Each block has its own generator, seeded from its name, so it draws the
    same numbers whatever the order of the others and at every corner.
    """
    figures = {}
    for block, part in blocks.items():
        generator = np.random.default_rng([seed, zlib.crc32(block.encode())])
        drawn = generator.multivariate_normal(part["mean"], part["covariance"], size=seeds, method="eigh")
        for index, name in enumerate(part["names"]):
            if name in figures:
                raise ValueError(f"{name} comes from two blocks")
            figures[name] = (block, drawn[:, index])

    offsets, steps = {}, {}
    for suffix in TEMPERATURES:
        # summed in the order of the block names, so the total is exact whatever the order given
        parts = sorted((block, values) for name, (block, values) in figures.items()
                       if name.startswith("vos_") and name.endswith(f"_mv{suffix}"))
        if not parts:
            raise ValueError(f"no offset at {TEMPERATURES[suffix]} C")
        offsets[suffix] = sum(values for _, values in parts)
        if f"step_mv{suffix}" not in figures:
            raise ValueError(f"no step at {TEMPERATURES[suffix]} C")
        steps[suffix] = figures[f"step_mv{suffix}"][1]
    return offsets, steps


def offset_at(offset, step, code):
    """Input-referred offset in mV at a code, linear in the code about the code the shares were measured at."""
    return offset - (code - SHARE_CODE) * step


def trim_code(offset_of):
    """The trim bench's search: successive approximation, then the two neighbours."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code + 2**bit
        if offset_of(trial) > 0:
            code = trial

    best, best_mv = code, abs(offset_of(code))
    for shift in (-1, 1):
        neighbour = code + shift
        if 0 <= neighbour <= 2**BITS - 1:
            if abs(offset_of(neighbour)) < best_mv:
                best_mv = abs(offset_of(neighbour))
                best = neighbour
    return best


def trim_seeds(offsets, steps):
    """Code and offsets per seed: trimmed at 27 C, then held at -20 and 100 C."""
    results = []
    for seed in range(len(offsets[TRIM])):
        code = trim_code(lambda trial: offset_at(offsets[TRIM][seed], steps[TRIM][seed], trial))
        result = {"seed": seed, "vos_mv": float(offsets[TRIM][seed]), "code": code}
        for suffix in TEMPERATURES:
            result[f"offset_mv{suffix}"] = float(offset_at(offsets[suffix][seed], steps[suffix][seed], code))
        results.append(result)
    return results


def lower_bound(passed, total, confidence=0.95):
    """One-sided Clopper-Pearson lower bound on the pass fraction; 1000 of 1000 gives about 0.9970."""
    if not 0 <= passed <= total or total < 1:
        raise ValueError(f"{passed} passes of {total} seeds")
    if passed == 0:
        return 0.0
    return float(beta.ppf(1 - confidence, passed, total - passed + 1))


def judge(results, limits):
    """Fractions within the limits, the worst seed (largest share of its limit) and every seed that fails."""
    trimmed_limit, held_limit = limits

    def margin(result):
        shares = [abs(result[f"offset_mv{TRIM}"]) / trimmed_limit]
        shares += [abs(result[f"offset_mv{suffix}"]) / held_limit for suffix in HELD]
        return max(shares)

    trimmed = [abs(result[f"offset_mv{TRIM}"]) <= trimmed_limit for result in results]
    held = [all(abs(result[f"offset_mv{suffix}"]) <= held_limit for suffix in HELD) for result in results]
    return {
        "trimmed": sum(trimmed) / len(results),
        "held": sum(held) / len(results),
        "both": sum(one and two for one, two in zip(trimmed, held)) / len(results),
        "both_lower": lower_bound(sum(one and two for one, two in zip(trimmed, held)), len(results)),
        "worst": max(results, key=margin),
        "failed": [result for result, one, two in zip(results, trimmed, held) if not (one and two)],
    }


# Limits from the configuration

def row(rows, name):
    for entry in rows:
        if entry.get("name") == name:
            return entry
    raise ValueError(f"no [[spec]] row {name}")


def read_limits():
    """The trimmed and held offset limits, the trim step window and the corners, from the specification."""
    limits = tomllib.loads(LIMITS.read_text())
    config = tomllib.loads(CONFIG.read_text())
    rows = limits.get("spec", []) + config.get("spec", [])
    trimmed, held = row(rows, "trimmed_offset"), row(rows, "trimmed_drift")
    if -trimmed["min"] != trimmed["max"] or -held["min"] != held["max"]:
        raise ValueError("the trimmed offset rows are not symmetric about zero")
    window = (row(rows, "trim_step_min")["min"], row(rows, "trim_step_max")["max"])
    corners = [corner["name"] for corner in limits["corner"]]
    return (trimmed["max"], held["max"]), window, corners


# Report

def spread(values):
    return float(np.mean(values)), float(np.std(values, ddof=1))


def budget(samples):
    found = {}
    for name in BUDGET:
        found[name] = {}
        for suffix, temperature in TEMPERATURES.items():
            mean, sigma = spread([sample[f"{name}{suffix}"] for sample in samples])
            found[name][f"{temperature}C"] = {"mean": mean, "sigma": sigma}
    return found


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0 or status.returncode != 0:
        return "unknown"
    return commit.stdout.strip() + ("+changes" if status.stdout.strip() else "")


def seed_words(result):
    held = ", ".join(f"{result[f'offset_mv{suffix}']:+.3f} mV at {TEMPERATURES[suffix]} C" for suffix in HELD)
    return (f"seed {result['seed']}: {result['vos_mv']:+.3f} mV at code 16, code {result['code']}, "
            f"{result[f'offset_mv{TRIM}']:+.3f} mV at 27 C, {held}")


def step_values(samples):
    return [sample[f"{name}{suffix}"] for sample in samples for suffix in TEMPERATURES for name in STEPS]


def corner_table(corner, outcome, samples, offsets, limits, window):
    trimmed_limit, held_limit = limits
    lines = [f"## {corner}", "", "| Figure | Value |", "|---|---|"]
    lines.append(f"| Seeds within +-{trimmed_limit:g} mV at 27 C | {100 * outcome['trimmed']:.1f}% |")
    lines.append(f"| Seeds within +-{held_limit:g} mV at -20 and 100 C, code held | {100 * outcome['held']:.1f}% |")
    lines.append(f"| Seeds within both | {100 * outcome['both']:.1f}% |")
    lines.append(f"| Yield within both, one-sided 95% lower bound | {100 * outcome['both_lower']:.2f}% |")
    lines.append(f"| Worst seed | {seed_words(outcome['worst'])} |")
    for suffix, temperature in TEMPERATURES.items():
        model_sigma = float(np.std(offsets[suffix], ddof=1))
        _, sample_sigma = spread([sample[f"vos_total_mv{suffix}"] for sample in samples])
        lines.append(f"| Untrimmed sigma at {temperature} C, model against the {len(samples)} samples | "
                     f"{model_sigma:.3f} against {sample_sigma:.3f} mV |")
    gap, where = largest_gap(samples)
    lines.append(f"| Largest vos_sum - vos_total over the samples | {1000 * gap:+.2f} uV ({where}) |")
    lines.append(f"| Samples' steps, least to greatest | {min(step_values(samples)):.3f} to {max(step_values(samples)):.3f} mV |")
    lines.append("")
    for index, name, value in steps_outside(samples, window):
        lines.append(f"Sample {index} has {name} = {value:.3f} mV, outside the trim step rows' {window[0]:g} to "
                     f"{window[1]:g} mV.")
    if steps_outside(samples, window):
        lines.append("")
    if outcome["failed"]:
        lines.append(f"Seeds out of the limits ({len(outcome['failed'])}):")
        lines.append("")
        lines += [f"- {seed_words(result)}" for result in outcome["failed"]]
    else:
        lines.append("No seed falls out.")
    lines.append("")
    return lines


def largest_gap(samples):
    gaps = [(sample[f"vos_sum_mv{suffix}"] - sample[f"vos_total_mv{suffix}"], f"sample {index}, {temperature} C")
            for index, sample in enumerate(samples, start=1) for suffix, temperature in TEMPERATURES.items()]
    return max(gaps, key=lambda gap: abs(gap[0]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS, help="signoff sim output folder of the samples")
    args = parser.parse_args()

    try:
        limits, window, corners = read_limits()
        samples = {corner: read_corner(args.runs, corner, window) for corner in corners}
    except (OSError, KeyError, ValueError) as problem:
        sys.exit(f"offset_yield: {problem}")

    command = " ".join(["python3 -m quoterm.offset_yield"] + sys.argv[1:])
    print(f"offset_yield: {SEEDS} seeds a corner, offset linear in the code: "
          f"offset(code, T) = vos(T) - (code - {SHARE_CODE}) step(T)")
    report = ["# Offset trim yield", "",
              f"The offset_pairs bench splits each of {SAMPLES} mismatch samples a corner into the shares of "
              "stage 1, stage 2, the trim DAC at code 16 and the output stage in the pin-referred offset, at 27, "
              "-20 and 100 C, and measures the trim step there. Each block's shares are drawn from a normal "
              "distribution with the samples' mean and covariance across the three temperatures, the blocks "
              "independently of each other and the DAC's offset together with the step. "
              f"The model is linear in the code, offset(code, T) = vos(T) - (code - {SHARE_CODE}) step(T), so the "
              "DAC's differential nonlinearity is left out. The code is centred, so vos(T) at code 16 lies half a "
              "step below the untrimmed offset midway between codes 15 and 16. "
              f"Each of {SEEDS} seeds is trimmed at 27 C by the trim bench's search (successive approximation, "
              "then the two neighbours), and the code is held at -20 and 100 C. A seed passes when it meets the "
              "limits of the trimmed_offset and trimmed_drift rows. The shares of the samples at each corner are in "
              "contributors.json.", ""]
    budgets = {}
    for corner in corners:
        blocks = contributors(samples[corner])
        offsets, steps = draw(blocks)
        outcome = judge(trim_seeds(offsets, steps), limits)
        gap, where = largest_gap(samples[corner])
        print(f"{corner}: {100 * outcome['trimmed']:.1f}% within {limits[0]:g} mV at 27 C, "
              f"{100 * outcome['held']:.1f}% within {limits[1]:g} mV held, {100 * outcome['both']:.1f}% both "
              f"(at least {100 * outcome['both_lower']:.2f}% at 95% confidence); "
              f"worst {seed_words(outcome['worst'])}; largest vos_sum - vos_total {1000 * gap:+.2f} uV ({where})")
        for suffix, temperature in TEMPERATURES.items():
            _, sample_sigma = spread([sample[f"vos_total_mv{suffix}"] for sample in samples[corner]])
            print(f"{corner}: sigma at {temperature} C {float(np.std(offsets[suffix], ddof=1)):.3f} mV in the model, "
                  f"{sample_sigma:.3f} mV over the samples")
        for result in outcome["failed"]:
            print(f"{corner}: out, {seed_words(result)}")
        for index, name, value in steps_outside(samples[corner], window):
            print(f"{corner}: sample {index} has {name} = {value:.5f} mV, outside the trim step rows' window")
        report += corner_table(corner, outcome, samples[corner], offsets, limits, window)
        budgets[corner] = budget(samples[corner])
        budgets[corner]["model_vos_mv"] = {f"{temperature}C": {"mean": float(np.mean(offsets[suffix])),
                                                                "sigma": float(np.std(offsets[suffix], ddof=1))}
                                           for suffix, temperature in TEMPERATURES.items()}

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    runs = args.runs.relative_to(ROOT) if args.runs.is_relative_to(ROOT) else args.runs
    report += ["## Provenance", "",
               f"Made by `{command}` from the samples in `{runs}` on {stamp}, at commit {revision()}, "
               f"with numpy's default_rng and seed {SEED}.", ""]
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / "yield.md").write_text("\n".join(report))
    (OUTPUT / "contributors.json").write_text(json.dumps(budgets, indent=2) + "\n")
    print(f"offset_yield: wrote {OUTPUT / 'yield.md'} and {OUTPUT / 'contributors.json'}")


if __name__ == "__main__":
    main()
