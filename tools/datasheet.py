"""Datasheet curves, key figures and Touchstone files for quoterm from one run of its benches."""

import argparse
import csv
import datetime
import decimal
import json
import math
import pathlib
import re
import shlex
import subprocess
import sys
import tomllib

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
import skrf

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from quoterm import eye, p1db_post, rf  # noqa: E402

CONFIG = "signoff/quoterm.toml"
CORNERS = ["tt", "ss_hot", "ss_hot_wcs", "ss_cold", "ff_cold"]
OUT = ROOT / "build" / "datasheet"
RUNS = OUT / "runs"
IMAGES = ROOT / "doc" / "images"
CAPTION = "quoterm, make datasheet"
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
LARGEST_IMAGE = 300_000
TRIM_CODES = 32
TRIM_TEMPERATURE = 27

# Runs by name: the bench, its corners and signoff's options. The trim rows
# sweep -20, 27 and 100 C, so --at holds every corner at 27 C in their place,
# and --samples 0 leaves out the mismatch rows. ff_cold at 100 C is ff,
# 1.26 V, 100 C with bcs resistors, where the tracked bias draws the most.
BENCHES = {
    "sparam": ("sparam", CORNERS, []),
    "noise": ("noise", CORNERS, []),
    "p1db": ("p1db", ["tt"], []),
    "trim_steps": ("trim_steps", CORNERS, ["--samples", "0", "--at", f"temp={TRIM_TEMPERATURE}"]),
    "power": ("power", CORNERS, []),
    "power_ff_hot": ("power", ["ff_cold"], ["--at", "temp=100"]),
    "eye": ("eye", ["tt"], []),
}
EYE_SPAN = 2


def relative(path):
    return pathlib.Path(path).resolve().relative_to(ROOT)


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise rf.MeasurementError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def revision():
    return git("rev-parse", "--short", "HEAD") + ("+changes" if git("status", "--porcelain") else "")


# signoff runs

def simulate(name, jobs):
    bench, corners, options = BENCHES[name]
    command = ["signoff", "sim", "-j", str(jobs), "--out", str(relative(RUNS / name)), *options,
               CONFIG, bench, "--corner", ",".join(corners)]
    print(f"$ {shlex.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = RUNS / f"{name}.log"
    log.write_text(f"$ {shlex.join(command)}\n{done.stdout}{done.stderr}exit {done.returncode}\n")
    if done.returncode not in (0, 1):
        raise rf.MeasurementError(f"signoff sim exited {done.returncode} on {name}, see {relative(log)}")
    return done.returncode


def printed_figures(name):
    """Figures per corner from signoff's lines "BENCH CORNER[ temp=..]: a=1, b=2" in the run's log.

    signoff prints "BENCH CORNER: message" for a run that failed, and every
    corner must have printed figures.
    """
    bench, run_corners, _ = BENCHES[name]
    log = RUNS / f"{name}.log"
    try:
        text = log.read_text()
    except FileNotFoundError:
        raise rf.MeasurementError(f"{relative(log)}: missing, so {bench} was never simulated") from None

    figures = {}
    for line in text.splitlines():
        match = re.match(rf"^{re.escape(bench)} (\w+)(?: [\w.]+=[^\s:]+)*: (.*)$", line)
        if not match or match.group(1) not in run_corners:
            continue
        corner, rest = match.groups()
        pairs = [item.partition("=") for item in rest.split(", ")]
        figures[corner] = {name: value for name, equals, value in pairs if equals and is_number(value)}
        if not figures[corner] or len(figures[corner]) != len(pairs):
            raise rf.MeasurementError(f"{relative(log)}: {bench} at {corner} failed: {rest}")
    for corner in run_corners:
        if corner not in figures:
            raise rf.MeasurementError(f"{relative(log)}: no figures from {bench} at {corner}")
    return figures


def run_folder(name, corner):
    """The corner's run folder, named CORNER, or CORNER_temp_T under --at."""
    spec = RUNS / name / "spec" / BENCHES[name][0]
    found = [path for path in spec.glob(f"{corner}*") if re.fullmatch(rf"{corner}(_temp_[-\d.]+)?", path.name)]
    if len(found) != 1:
        raise rf.MeasurementError(f"{relative(spec)}: {len(found)} run folders for {corner}, not one")
    return found[0]


def signed_off_values(bench, rows):
    """Row values from the run's spec/values.csv, by (figure, corner)."""
    path = RUNS / bench / "spec" / "values.csv"
    try:
        with open(path, newline="") as file:
            table = list(csv.DictReader(file))
    except FileNotFoundError:
        raise rf.MeasurementError(f"{relative(path)}: missing") from None
    figures = {row["name"]: row["figure"] for row in rows}
    values = {}
    for entry in table:
        if not {"row", "where", "value"} <= entry.keys() or not entry["where"] or not is_number(entry["value"]):
            raise rf.MeasurementError(f"{relative(path)}: garbled line {entry}")
        if entry["row"] in figures:
            values[(figures[entry["row"]], entry["where"].split()[0])] = entry["value"]
    return values


def is_number(text):
    try:
        return math.isfinite(float(text))
    except (TypeError, ValueError):
        return False


def agrees(value, printed):
    """Whether value rounds to printed, a number as signoff or a post script wrote it.

    signoff rounds the post script's printed figure again, and a figure
    rounded twice can lie up to half a unit of its last digit plus half a unit
    of the digit after it from the full value (35.31549 prints as 35.3155,
    then as 35.316).
    """
    exponent = decimal.Decimal(printed).as_tuple().exponent
    return abs(value - float(printed)) <= 0.55 * 10.0 ** exponent * (1 + 1e-9)


# configuration

def spec_rows():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    includes = config.get("include", [])
    rows = list(config.get("spec", []))
    for include in [includes] if isinstance(includes, str) else includes:
        rows += tomllib.loads((ROOT / include).read_text()).get("spec", [])
    return rows


def limit(rows, figure, side):
    """The bound of the one binding row on figure that holds at every corner."""
    binding = [row for row in rows if row["figure"] == figure and side in row
               and not any(key in row for key in ("stretch", "corners", "samples", "at"))]
    if len(binding) != 1:
        raise rf.MeasurementError(f"{CONFIG}: {len(binding)} binding rows give {figure} a {side}, not one")
    return binding[0][side]


# readers

def read_sparam(folder):
    frequency, drive1 = rf.read_drive(folder / "sp_port1.txt")
    frequency2, drive2 = rf.read_drive(folder / "sp_port2.txt")
    if len(frequency2) != len(frequency) or not (frequency2 == frequency).all():
        raise rf.MeasurementError(f"{relative(folder)}: sp_port1.txt and sp_port2.txt sweep different frequencies")
    return frequency, rf.s_matrix(drive1, drive2)


def read_p1db(folder):
    """Drive and output amplitudes at 100 MHz, one pair for each amplitude step."""
    paths = sorted(folder.glob("p1db_*.txt"))
    if len(paths) < p1db_post.LEAST_STEPS:
        raise rf.MeasurementError(
            f"{relative(folder)}: {len(paths)} amplitude steps found, at least {p1db_post.LEAST_STEPS} needed")
    inputs, outputs = [], []
    for path in paths:
        time, vin, vout = p1db_post.read_step(path)
        try:
            inputs.append(p1db_post.fundamental(time, vin))
            outputs.append(p1db_post.fundamental(time, vout))
        except rf.MeasurementError as error:
            raise rf.MeasurementError(f"{relative(path)}: {error}") from None
    order = np.argsort(inputs)
    return np.array(inputs)[order], np.array(outputs)[order]


def read_trim_codes(path):
    """Offsets in mV by code from trim_codes.txt: "code offset_mv", 32 rows "CODE VALUE", "points 32"."""
    try:
        lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise rf.MeasurementError(f"{path}: missing, so the deck did not write it") from None
    if not lines or lines[0] != ["code", "offset_mv"]:
        raise rf.MeasurementError(f"{path}: no header 'code offset_mv'")
    if lines[-1] != ["points", str(TRIM_CODES)]:
        raise rf.MeasurementError(f"{path}: no closing 'points {TRIM_CODES}' line, so the file is cut off")
    rows = lines[1:-1]
    if len(rows) != TRIM_CODES:
        raise rf.MeasurementError(f"{path}: holds {len(rows)} codes, not {TRIM_CODES}")

    offsets = np.empty(TRIM_CODES)
    for code, row in enumerate(rows):
        try:
            if len(row) != 2 or int(row[0]) != code:
                raise ValueError
            offsets[code] = float(row[1])
        except ValueError:
            raise rf.MeasurementError(f"{path}: line {code + 2} reads '{' '.join(row)}', not code {code} "
                                      "and its offset") from None
        if not math.isfinite(offsets[code]):
            raise rf.MeasurementError(f"{path}: code {code} holds {row[1]}")
    return offsets


# Touchstone

def write_touchstone(path, frequency, s, comments):
    """Write the differential two-port as a Touchstone 1.0 file, real and imaginary, against 100 ohm."""
    s = np.asarray(s)
    if s.shape != (len(frequency), 2, 2):
        raise ValueError(f"S has shape {s.shape}, not ({len(frequency)}, 2, 2)")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=rf.Z0,
                           comments=comments)
    network.write_touchstone(filename=str(path), form="ri", skrf_comment=False, format_spec_freq="{:.12g}",
                             format_spec_A="{:.10g}", format_spec_B="{:.10g}")
    return path


# plots

# One colour and marker per corner in every plot. At 27 C, ss_hot_wcs and
# ss_cold are the same corner, so their trim lines lie on each other.
STYLES = {corner: {"color": f"C{index}", "marker": marker}
          for index, (corner, marker) in enumerate(zip(CORNERS, "osD^v"))}


def new_plot(title):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="major", alpha=0.4)
    axes.grid(True, which="minor", alpha=0.15)
    figure.text(0.99, 0.01, CAPTION, ha="right", va="bottom", fontsize=7, color="0.4")
    return figure, axes


def frequency_axis(axes, low, high, ticks=None):
    axes.set_xscale("log")
    axes.set_xlim(low, high)
    if ticks:
        axes.set_xticks(ticks)
    axes.xaxis.set_major_formatter(matplotlib.ticker.EngFormatter(unit="Hz"))
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("frequency")


def save(figure, name):
    path = IMAGES / name
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size >= LARGEST_IMAGE:
        raise rf.MeasurementError(f"{relative(path)}: {size} bytes, above {LARGEST_IMAGE}")
    print(f"wrote {relative(path)} ({size // 1000} kB)")


def limit_line(axes, value):
    axes.axhline(value, color="0.55", linewidth=1, linestyle=":", zorder=0)


def plot_sparam(sparam, s21_min, s11_max):
    figure, axes = new_plot("Sdd21 (solid) and Sdd11 (dashed), 100 ohm differential ports")
    for corner, (frequency, s) in sparam.items():
        color = STYLES[corner]["color"]
        axes.plot(frequency, rf.db(s[:, 1, 0]), color=color, label=corner)
        axes.plot(frequency, rf.db(s[:, 0, 0]), color=color, linestyle="--")
    limit_line(axes, s21_min)
    limit_line(axes, s11_max)
    frequency_axis(axes, 10e6, 20e9)
    axes.set_ylabel("dB")
    axes.legend(fontsize=8, loc="lower left")
    save(figure, "datasheet_sparam.png")


def plot_noise(noise, nf_max):
    figure, axes = new_plot("Noise figure, 100 ohm differential source at 290 K")
    for corner, (frequency, inoise) in noise.items():
        nf = [rf.noise_figure_db(frequency, inoise, point) for point in frequency]
        axes.plot(frequency, nf, markersize=4, label=corner, **STYLES[corner])
    limit_line(axes, nf_max)
    frequency_axis(axes, frequency[0], frequency[-1], [100e6, 200e6, 500e6, 1e9])
    axes.set_ylabel("noise figure (dB)")
    axes.legend(fontsize=8)
    save(figure, "datasheet_noise.png")


def plot_p1db(inputs, outputs, output_amplitude, gain_db):
    figure, axes = new_plot("Output power against input power at 100 MHz, tt, 100 ohm")
    input_dbm, output_dbm = p1db_post.dbm(inputs), p1db_post.dbm(outputs)
    axes.plot(input_dbm, output_dbm, markersize=4, label="simulated", **STYLES["tt"])
    axes.plot(input_dbm, input_dbm + gain_db, linestyle="--", color="0.55", linewidth=1, label="small-signal gain")
    p1db_dbm = p1db_post.dbm(output_amplitude)
    axes.plot(p1db_dbm - gain_db + 1, p1db_dbm, marker="x", markersize=10, markeredgewidth=2, color="C3",
              linestyle="none", label=f"P1dB = {p1db_dbm:.1f} dBm out")
    axes.set_xlabel("input power at the pins (dBm)")
    axes.set_ylabel("output power (dBm)")
    axes.legend(fontsize=8, loc="lower right")
    save(figure, "datasheet_p1db.png")


def plot_eye(times, values, start, delay, figures):
    """Every pair of bits of the analysed pattern laid over one another, two bits wide."""
    figure, axes = new_plot(f"Eye at {1e-9 / eye.BIT_TIME:g} Gb/s, PRBS7, tt, differential output into 100 ohm")
    bit_time = eye.BIT_TIME
    # Traces start half a bit before each bit's delayed centre, so the eye sits in the middle.
    for index in range(127):
        origin = start + delay + (index - 0.5) * bit_time
        window = (times >= origin) & (times <= origin + EYE_SPAN * bit_time)
        if times[window][-1] - origin < EYE_SPAN * bit_time * 0.99:
            continue
        axes.plot(1e12 * (times[window] - origin), 1000 * values[window], color="C0", linewidth=0.6, alpha=0.35)
    axes.set_xlim(0, 1e12 * EYE_SPAN * bit_time)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("v(outp) - v(outn) (mV)")
    axes.text(0.02, 0.03, f"DDJ {figures['ddj_ps']:.1f} ps p-p, opening {figures['opening_mv']:.0f} mV "
              f"({figures['opening_pct']:.0f}% of the levels)", transform=axes.transAxes, fontsize=8)
    save(figure, "datasheet_eye.png")


def plot_trim(trim):
    figure, axes = new_plot(f"Input-referred offset against trim code at {TRIM_TEMPERATURE} C")
    codes = np.arange(TRIM_CODES)
    for corner, offsets in trim.items():
        axes.plot(codes, offsets, markersize=4, markerfacecolor="none", label=corner, **STYLES[corner])
    axes.set_xlim(0, TRIM_CODES - 1)
    axes.set_xticks(range(0, TRIM_CODES, 4))
    axes.set_xlabel("trim code")
    axes.set_ylabel("offset (mV)")
    axes.legend(fontsize=8)
    save(figure, "datasheet_trim.png")


# main

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=2, help="cores for signoff (default 2)")
    parser.add_argument("--reuse", action="store_true",
                        help="plot the runs already in build/datasheet/runs without simulating")
    options = parser.parse_args()

    # runs
    provenance_path = RUNS / "provenance.json"
    if options.reuse:
        try:
            provenance = json.loads(provenance_path.read_text())
        except (FileNotFoundError, json.JSONDecodeError):
            raise rf.MeasurementError(f"{relative(provenance_path)}: missing or garbled, so simulate first") from None
    else:
        RUNS.mkdir(parents=True, exist_ok=True)
        provenance_path.unlink(missing_ok=True)
        provenance = {"commit": revision(),
                      "date": datetime.datetime.now().astimezone().isoformat(timespec="seconds"),
                      "signoff_exit": {}}
        for bench in BENCHES:
            provenance["signoff_exit"][bench] = simulate(bench, options.j)
        provenance_path.write_text(json.dumps(provenance, indent=2) + "\n")
    for bench, code in provenance["signoff_exit"].items():
        if code:
            print(f"datasheet: signoff sim exited {code} on {bench}, see {relative(RUNS / (bench + '.log'))} "
                  "for the rows it missed", file=sys.stderr)
    printed = {bench: printed_figures(bench) for bench in BENCHES}

    # readers
    sparam = {corner: read_sparam(run_folder("sparam", corner)) for corner in CORNERS}
    noise = {corner: rf.read_noise(run_folder("noise", corner) / "noise.txt") for corner in CORNERS}
    inputs, outputs = read_p1db(run_folder("p1db", "tt"))
    trim = {corner: read_trim_codes(run_folder("trim_steps", corner) / "trim_codes.txt") for corner in CORNERS}
    times, vin, vout = eye.read_eye(run_folder("eye", "tt") / "eye.txt")
    eye_start = len(eye.pattern()) * eye.BIT_TIME - 127 * eye.BIT_TIME
    eye_out = eye.eye_figures(times, vout, eye_start, eye.prbs7(127))

    # key figures, held to signoff's own
    corners = {}
    for corner in CORNERS:
        frequency, s = sparam[corner]
        figures = rf.sparam_figures(frequency, s)
        corners[corner] = {name: figures[name] for name in ("s21_db", "bw_ghz", "s11_db", "gd_ps", "gd_variation_ps")}
        corners[corner]["nf_db"] = rf.noise_figure_db(*noise[corner])
    output_amplitude, gain_db = p1db_post.compression_point(inputs, outputs)
    p1db = {"corner": "tt", "p1db_dbm": float(p1db_post.dbm(output_amplitude)),
            "p1db_out_mv": 1e3 * output_amplitude, "small_signal_gain_db": gain_db}

    rows = spec_rows()
    signed = {**signed_off_values("sparam", rows), **signed_off_values("noise", rows),
              **signed_off_values("p1db", rows)}
    checks = [(f"sparam.{name}", corner, value) for corner, figures in corners.items()
              for name, value in figures.items() if name != "nf_db"]
    checks += [("noise.nf_db", corner, figures["nf_db"]) for corner, figures in corners.items()]
    checks += [("p1db.p1db_dbm", "tt", p1db["p1db_dbm"])]
    for figure, corner, value in checks:
        bench, name = figure.split(".")
        reference = signed.get((figure, corner), printed[bench][corner].get(name))
        if value is None or reference is None:
            if value is not reference:
                raise rf.MeasurementError(f"{figure} at {corner}: {value} here, {reference} from signoff")
        elif not agrees(value, reference):
            raise rf.MeasurementError(f"{figure} at {corner}: {value:.6g} here, {reference} from signoff")

    for name in ("ddj_ps", "opening_mv", "opening_pct"):
        if not agrees(eye_out[name], printed["eye"]["tt"][f"eye_{name}"]):
            raise rf.MeasurementError(f"eye {name}: {eye_out[name]:.6g} here, "
                                      f"{printed['eye']['tt'][f'eye_{name}']} from signoff")
    supply = {corner: {"supply_ma": float(printed["power"][corner]["supply_ma"]),
                       "power_mw": float(printed["power"][corner]["power_mw"])} for corner in CORNERS}
    supply["ff_1v26_100c_bcs"] = {name: float(printed["power_ff_hot"]["ff_cold"][name])
                                  for name in ("supply_ma", "power_mw")}

    # The file's codes against the ranges the deck printed, to 1 uV, which
    # catches a code written on the wrong line.
    # The code is centred, so each range is taken from the midpoint of codes 15 and 16.
    for corner, offsets in trim.items():
        midpoint = (offsets[TRIM_CODES // 2 - 1] + offsets[TRIM_CODES // 2]) / 2
        for name, end in (("range_low_mv", 0), ("range_high_mv", TRIM_CODES - 1)):
            reference = printed["trim_steps"][corner].get(name)
            if reference is None or abs(offsets[end] - midpoint - float(reference)) > 1e-3:
                raise rf.MeasurementError(
                    f"{relative(run_folder('trim_steps', corner) / 'trim_codes.txt')}: code {end} gives "
                    f"{offsets[end] - midpoint:.4f} mV from the midpoint, signoff printed {name} = {reference}")

    # plots
    IMAGES.mkdir(parents=True, exist_ok=True)
    plot_sparam(sparam, limit(rows, "sparam.s21_db", "min"), limit(rows, "sparam.s11_db", "max"))
    plot_noise(noise, limit(rows, "noise.nf_db", "max"))
    plot_p1db(inputs, outputs, output_amplitude, gain_db)
    plot_trim(trim)
    plot_eye(times, vout, eye_start, eye_out["delay_ps"] * 1e-12, eye_out)

    # Touchstone files
    touchstone = OUT / "touchstone"
    touchstone.mkdir(parents=True, exist_ok=True)
    for corner, (frequency, s) in sparam.items():
        comments = (f"quoterm differential two-port at {corner}, commit {provenance['commit']}, "
                    f"simulated {provenance['date']}\n"
                    "Mixed mode: port 1 the input pair, port 2 the output pair, "
                    "so S11 S21 S12 S22 are Sdd11 Sdd21 Sdd12 Sdd22 against 100 ohm differential")
        path = write_touchstone(touchstone / f"quoterm_{corner}.s2p", frequency, s, comments)
        print(f"wrote {relative(path)}")

    # figures.json
    record = {**provenance, "corners": corners, "p1db": p1db, "supply": supply,
              "eye": {"corner": "tt", "source_swing_mv_pp": 1000 * eye.SWING, **printed["eye"]["tt"]},
              "trim_temperature_c": TRIM_TEMPERATURE,
              "trim_offset_mv": {corner: [round(value, 4) + 0.0 for value in offsets]
                                 for corner, offsets in trim.items()}}
    path = OUT / "figures.json"
    path.write_text(json.dumps(record, indent=2) + "\n")
    print(f"wrote {relative(path)}")


if __name__ == "__main__":
    try:
        main()
    except (rf.MeasurementError, OSError) as error:
        sys.exit(f"datasheet: {error}")
