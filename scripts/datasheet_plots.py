#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import (  # noqa: E402
    SETTLE_BAND, MeasureError, box_tc_ppm, existing, read_columns, read_table, unity_crossing)

CORNERS = ["tt", "slow", "fast"]
RAMPS = {"1u": ("us", 1e6), "1m": ("ms", 1e3)}
BENCHES = ["trim", "startup", "stability", "psrr"]
CURVE_COLUMNS = ["temp_c", "vref_v"]
KNEE_COLUMNS = ["temp_c", "iknee_a"]
TC_LIMIT_PPM = 20.0
TC_STRETCH_PPM = 10.0
SAMPLE_FOLDER = re.compile(r"tt_sample_(\d+)")

FIGURE_SIZE = (6, 4)  # inches at 100 dpi, so 600 x 400 px
DPI = 100


# READERS

def read_sweep(path):
    """Frequency and complex value from a wrdata file of one complex vector."""
    data = read_columns(existing(path), 3)
    if data.shape[0] < 2:
        raise MeasureError(f"{path} needs at least two frequencies")
    freq = data[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: frequencies must be positive and rising")
    return freq, data[:, 1] + 1j * data[:, 2]


def read_startup(folder):
    data = read_columns(existing(folder / "startup.dat"), 4)
    if data.shape[0] < 2 or not np.array_equal(data[:, 0], data[:, 2]):
        raise MeasureError(f"{folder / 'startup.dat'} needs at least two points on one time scale")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{folder / 'startup.dat'}: time runs backwards")

    # wrdata writes the op plot's scale first, so the working-state output is the second column.
    operating = read_columns(existing(folder / "oppoint.dat"), 2)
    if operating.shape[0] != 1:
        raise MeasureError(f"{folder / 'oppoint.dat'} holds {operating.shape[0]} points, not one")
    return {"time": data[:, 0], "vref": data[:, 1], "supply": data[:, 3], "v_op": float(operating[0, 1])}


# LOADING

def bench_folder(options, bench, case):
    return options.bench_runs.get(bench, options.run) / "spec" / bench / case


def load_trim(options):
    curves = {}
    for corner in CORNERS:
        path = bench_folder(options, "trim", corner) / "curve.csv"
        data = read_table(path, CURVE_COLUMNS)
        curves[corner] = (data[:, 0], data[:, 1], box_tc_ppm(data[:, 0], data[:, 1]))
    return curves


def load_knee(options):
    data = read_table(options.model / "knee.csv", KNEE_COLUMNS)
    return data[:, 0], data[:, 1]


def load_startup(options, ramp):
    return {**read_startup(bench_folder(options, "startup", f"tt_ramp_{ramp}")), "ramp": ramp}


def load_loop(options):
    loops = {}
    for corner in CORNERS:
        path = bench_folder(options, "stability", corner) / "loop.dat"
        freq, gain = read_sweep(path)
        try:
            ugf, margin = unity_crossing(freq, gain)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        loops[corner] = (freq, gain, ugf, margin)
    return loops


def rejection_db(vref):
    """Supply rejection from the output's response to a 1 V supply source."""
    magnitude = np.abs(np.asarray(vref))
    if np.any(magnitude == 0):
        raise MeasureError("the output response holds a zero")
    return -20 * np.log10(magnitude)


def load_psrr(options):
    sweeps = {}
    for corner in CORNERS:
        path = bench_folder(options, "psrr", corner) / "psrr.dat"
        freq, vref = read_sweep(path)
        try:
            sweeps[corner] = (freq, rejection_db(vref))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    return sweeps


def sample_number(path):
    return int(SAMPLE_FOLDER.fullmatch(path.name).group(1))


def load_samples(folder):
    """TC of every finished sample; samples that failed or never finished are listed apart."""
    trim = Path(folder) / "spec" / "trim"
    if not trim.is_dir():
        raise MeasureError(f"{trim} does not exist (make trim-mismatch writes it)")
    paths = sorted((path for path in trim.iterdir() if SAMPLE_FOLDER.fullmatch(path.name)), key=sample_number)
    if not paths:
        raise MeasureError(f"{trim} holds no tt_sample_N folder")

    finished, failed, unfinished = [], [], []
    for path in paths:
        curve = path / "curve.csv"
        if curve.exists():
            data = read_table(curve, CURVE_COLUMNS)
            finished.append((path.name, box_tc_ppm(data[:, 0], data[:, 1])))
            continue

        # A sample that printed its figures must have left its curve, so a missing curve there is an error.
        log = path / "command.log"
        try:
            lines = [line.strip() for line in log.read_text().splitlines() if line.strip()] if log.exists() else []
        except (OSError, UnicodeDecodeError) as error:
            raise MeasureError(f"cannot read {log}: {error}") from None
        if any(line.startswith("tc_ppm") for line in lines):
            raise MeasureError(f"{curve} is missing, though {log} reports a finished trim")
        if lines:
            failed.append((path.name, lines[-1]))
        else:
            unfinished.append(path.name)

    if not finished:
        raise MeasureError(f"no sample in {trim} has a curve.csv")
    return {"folder": trim, "finished": finished, "failed": failed, "unfinished": unfinished}


def tc_summary(finished):
    names = [name for name, _ in finished]
    tcs = np.array([tc for _, tc in finished])
    worst = int(np.argmax(tcs))
    return {
        "count": tcs.size,
        "worst": float(tcs[worst]),
        "worst_sample": names[worst],
        "median": float(np.median(tcs)),
        "above_stretch": int(np.sum(tcs > TC_STRETCH_PPM)),
        "above_limit": int(np.sum(tcs > TC_LIMIT_PPM)),
    }


# DRAWING

def new_figure(rows=1):
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=rows > 1)
    return figure, axes


def save(figure, path):
    from matplotlib import pyplot

    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_trim(curves, path):
    figure, axes = new_figure()
    for corner, (temps, volts, tc) in curves.items():
        axes.plot(temps, volts * 1e3, marker="o", markersize=3, label=f"{corner}, {tc:.1f} ppm/C")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("vref (mV)")
    axes.set_title("vref after trim, three corners")
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, path)


def plot_knee(knee, path):
    temps, current = knee
    figure, axes = new_figure()
    axes.plot(temps, current * 1e9, marker="o", markersize=3)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Knee current (nA)")
    axes.set_title("Knee current, tt")
    axes.grid(True, alpha=0.3)
    save(figure, path)


def plot_startup(run, path):
    ramp = run["ramp"]
    unit, scale = RAMPS[ramp]
    time = run["time"] * scale
    figure, axes = new_figure()
    axes.plot(time, run["supply"], label="supply (vsrc)")
    axes.plot(time, run["vref"], label="vref")
    axes.axhspan(run["v_op"] * (1 - SETTLE_BAND), run["v_op"] * (1 + SETTLE_BAND), color="green", alpha=0.2,
                 label=f"{SETTLE_BAND:.0%} of {run['v_op']:.4f} V")
    axes.set_xlabel(f"Time ({unit})")
    axes.set_ylabel("Voltage (V)")
    axes.set_title(f"Start-up from zero, {ramp[:-1]} {unit} supply ramp, tt")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")
    save(figure, path)


def plot_loop(loops, path):
    figure, (gain_axes, phase_axes) = new_figure(rows=2)
    for corner, (freq, gain, ugf, margin) in loops.items():
        label = f"{corner}, {margin:.1f} deg at {ugf / 1e3:.0f} kHz"
        gain_axes.semilogx(freq, 20 * np.log10(np.abs(gain)), label=label)
        phase_axes.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))))
    gain_axes.axhline(0, color="black", linewidth=0.8)
    phase_axes.axhline(-180, color="black", linewidth=0.8)
    gain_axes.set_ylabel("|T| (dB)")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    gain_axes.set_title("Amplifier loop gain and phase margin")
    gain_axes.legend(fontsize=8)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    save(figure, path)


def plot_psrr(sweeps, path):
    figure, axes = new_figure()
    for corner, (freq, rejection) in sweeps.items():
        axes.semilogx(freq, rejection, label=f"{corner}, {rejection[0]:.1f} dB at {freq[0]:g} Hz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Supply rejection (dB)")
    axes.set_title("Supply rejection of vref")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, path)


def plot_histogram(samples, summary, path):
    from matplotlib.ticker import MaxNLocator

    tcs = np.array([tc for _, tc in samples["finished"]])
    edges = np.arange(0.0, max(np.ceil(tcs.max()), TC_LIMIT_PPM) + 2.0, 1.0)
    figure, axes = new_figure()
    axes.hist(tcs, bins=edges, edgecolor="black")
    axes.axvline(TC_STRETCH_PPM, color="orange", linestyle="--", label=f"{TC_STRETCH_PPM:g} ppm/C (stretch)")
    axes.axvline(TC_LIMIT_PPM, color="red", linestyle="--", label=f"{TC_LIMIT_PPM:g} ppm/C (limit)")
    axes.set_xlabel("Box-method TC after trim, 0 to 110 C (ppm/C)")
    axes.set_ylabel("Samples")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(f"Trimmed TC over {summary['count']} mismatch samples, tt")
    axes.legend()
    save(figure, path)


# MAIN

def parse_bench_run(text):
    bench, separator, folder = text.partition("=")
    if not separator or bench not in BENCHES or not folder:
        raise argparse.ArgumentTypeError(f"expected BENCH=FOLDER with BENCH one of {', '.join(BENCHES)}: {text!r}")
    return bench, Path(folder)


def parse_args(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots of hemcurve-ref from signoff runs.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/hemcurve"),
                        help="signoff run folder of hemcurve (default: %(default)s)")
    parser.add_argument("--mismatch", type=Path, default=Path("build/trim-mismatch"),
                        help="folder of the 300-sample trim run (default: %(default)s)")
    parser.add_argument("--model", type=Path, help="folder that holds knee.csv (default: RUN/spec/model/tt)")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNGs (default: %(default)s)")
    parser.add_argument("--bench-run", type=parse_bench_run, action="append", default=[], metavar="BENCH=FOLDER",
                        help="take one bench's corner folders from another signoff folder, for example"
                             " trim=build/datasheet/trim")
    parser.add_argument("--no-knee", action="store_true", help="leave the knee current plot out")
    parser.add_argument("--no-histogram", action="store_true",
                        help="leave the 300-sample histogram out, to redraw the other plots after a circuit change")
    options = parser.parse_args(argv)
    options.bench_runs = dict(options.bench_run)
    if options.model is None:
        options.model = options.run / "spec" / "model" / "tt"
    return options


def source(options, bench, cases, name):
    folder = options.bench_runs.get(bench, options.run) / "spec" / bench
    return f"{folder}/{cases[0] if len(cases) == 1 else '{' + ','.join(cases) + '}'}/{name}"


def plan(options):
    """PNG name, files read, loader and drawer of every plot but the histogram."""
    plots = [("vref_trimmed.png", source(options, "trim", CORNERS, "curve.csv"), lambda: load_trim(options),
              plot_trim)]
    if not options.no_knee:
        plots.append(("knee_current.png", str(options.model / "knee.csv"), lambda: load_knee(options), plot_knee))
    for ramp in RAMPS:
        plots.append((f"startup_{ramp}.png", source(options, "startup", [f"tt_ramp_{ramp}"], "startup.dat"),
                      lambda ramp=ramp: load_startup(options, ramp), plot_startup))
    plots.append(("loop_gain.png", source(options, "stability", CORNERS, "loop.dat"), lambda: load_loop(options),
                  plot_loop))
    plots.append(("psrr.png", source(options, "psrr", CORNERS, "psrr.dat"), lambda: load_psrr(options), plot_psrr))
    return plots


def report_samples(samples, summary):
    print(f"trim TC over {samples['folder']}: {summary['count']} samples finished, {len(samples['failed'])} failed,"
          f" {len(samples['unfinished'])} unfinished")
    print(f"  worst {summary['worst']:.2f} ppm/C ({summary['worst_sample']}), median {summary['median']:.2f} ppm/C")
    print(f"  above {TC_STRETCH_PPM:g} ppm/C: {summary['above_stretch']}, above {TC_LIMIT_PPM:g} ppm/C:"
          f" {summary['above_limit']}")
    for name, message in samples["failed"]:
        print(f"  failed {name}: {message}")
    if samples["unfinished"]:
        print(f"  unfinished (no curve.csv, empty command.log): {', '.join(samples['unfinished'])}")


def main(argv=None):
    options = parse_args(argv)
    plots = plan(options)

    # Every input is read before anything is drawn, so a bad file leaves no partial set of plots.
    loaded, errors = [], []
    for name, files, loader, drawer in plots:
        try:
            loaded.append((name, files, loader(), drawer))
        except MeasureError as error:
            errors.append(f"{name}: {error}")
    samples = None
    if not options.no_histogram:
        try:
            samples = load_samples(options.mismatch)
        except MeasureError as error:
            errors.append(f"tc_histogram.png: {error}")
    if errors:
        for line in errors:
            print(f"datasheet_plots: {line}", file=sys.stderr)
        if not options.no_knee and not (options.model / "knee.csv").exists():
            print("datasheet_plots: --no-knee leaves the knee current plot out", file=sys.stderr)
        return 1

    import matplotlib

    matplotlib.use("Agg")
    options.out.mkdir(parents=True, exist_ok=True)
    for name, files, data, drawer in loaded:
        drawer(data, options.out / name)
        print(f"{options.out / name} from {files}")
    if options.no_knee:
        print(f"knee_current.png left out (--no-knee); {options.model / 'knee.csv'} was not read")

    if samples is None:
        print(f"tc_histogram.png left out (--no-histogram); {options.mismatch} was not read")
        return 0
    summary = tc_summary(samples["finished"])
    plot_histogram(samples, summary, options.out / "tc_histogram.png")
    print(f"{options.out / 'tc_histogram.png'} from {samples['folder']}/tt_sample_N/curve.csv")
    report_samples(samples, summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
