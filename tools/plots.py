#!/usr/bin/env python3
# ============================================================================
# plots.py            datasheet plots from a signoff run's records
# ============================================================================

import argparse
import csv
import math
import os
import sys

CORNERS = ("tt", "slow", "fast")
STEP_CORNER = "tt"
BER_CORNER = "tt"

# the +10 mA and -10 mA steps of benches/step.sp, and the span shown after each
STEPS_US = (("+10 mA", 3.0), ("-10 mA", 20.5))
WINDOW_US = (-1.0, 16.0)

WIDTH_IN = 6.4
HEIGHT_IN = 4.0
DPI = 100


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_columns(path, names=None, width=2):
    """Columns of a wrdata record, with the header names given, or bare with
    width columns where names is None. The first column must not fall."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: missing ({error.strerror})")
    if names is not None:
        if not lines or lines[0] != list(names):
            raise RecordError(f"{path}: header is not {' '.join(names)}")
        lines = lines[1:]
        width = len(names)
    if len(lines) < 2:
        raise RecordError(f"{path}: fewer than two rows")
    rows = []
    for number, words in enumerate(lines, start=1 if names is None else 2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != width or not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}: garbled line {number}")
        if rows and values[0] < rows[-1][0]:
            raise RecordError(f"{path}: first column falls at line {number}")
        rows.append(values)
    return [list(column) for column in zip(*rows)]


def gain_record(run, corner):
    """Frequency (Hz) and gain (dB) of the ac bench at its default parameters."""
    path = os.path.join(run, "spec", "ac", corner, "gain.txt")
    return read_columns(path, ("frequency", "vdb(h)"))


def step_records(run, corner=STEP_CORNER):
    """Time and rx_out, and time and V_bq, of the step bench."""
    folder = os.path.join(run, "spec", "step", corner)
    rx_out = read_columns(os.path.join(folder, "rx_out.txt"))
    v_bq = read_columns(os.path.join(folder, "v_bq.txt"), ("time", "v_bq"))
    end_s = (max(at for _, at in STEPS_US) + WINDOW_US[1]) * 1e-6
    for path, record in (("rx_out.txt", rx_out), ("v_bq.txt", v_bq)):
        if record[0][-1] < end_s:
            raise RecordError(f"{os.path.join(folder, path)}: ends at {record[0][-1] * 1e6:.3g} us, "
                              f"before {end_s * 1e6:.3g} us")
    return rx_out, v_bq


def ber_record(run, corner=BER_CORNER):
    """Rows of step (mV), bits and bit errors of the model's sweep."""
    path = os.path.join(run, "spec", "model", corner, "ber_sweep.csv")
    try:
        with open(path, newline="") as handle:
            lines = [row for row in csv.reader(handle) if row]
    except OSError as error:
        raise RecordError(f"{path}: missing ({error.strerror})")
    if not lines or [name.strip() for name in lines[0]] != ["step_mv", "bits", "bit_errors"]:
        raise RecordError(f"{path}: header is not step_mv,bits,bit_errors")
    rows = []
    for number, row in enumerate(lines[1:], start=2):
        try:
            step_mv, bits, errors = float(row[0]), int(row[1]), int(row[2])
        except (ValueError, IndexError):
            raise RecordError(f"{path}: garbled line {number}")
        if len(row) != 3 or not math.isfinite(step_mv) or step_mv <= 0 or bits <= 0 \
                or not 0 <= errors <= bits:
            raise RecordError(f"{path}: garbled line {number}")
        rows.append((step_mv, bits, errors))
    if not rows:
        raise RecordError(f"{path}: no rows")
    return sorted(rows)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def figure(pyplot, rows=1, columns=1, **options):
    return pyplot.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **options)


def save(pyplot, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    pyplot.close(fig)
    print(f"plots.py: wrote {path}")


def plot_gain(pyplot, records, path):
    fig, axes = figure(pyplot)
    for corner, (frequency, gain) in records.items():
        axes.semilogx(frequency, gain, label=corner, linewidth=1.2)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title("Chain gain, ammeter drop to slicer input", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(pyplot, fig, path)


def window(times, values, start_s, end_s):
    picked = [(time, value) for time, value in zip(times, values) if start_s <= time <= end_s]
    return [time for time, _ in picked], [value for _, value in picked]


def plot_step(pyplot, records, path):
    (rx_time, rx_out), (bq_time, v_bq) = records
    fig, axes = figure(pyplot, 2, len(STEPS_US), sharex="col", sharey="row")
    for column, (name, at_us) in enumerate(STEPS_US):
        start_s = (at_us + WINDOW_US[0]) * 1e-6
        end_s = (at_us + WINDOW_US[1]) * 1e-6
        time, value = window(bq_time, v_bq, start_s, end_s)
        axes[0][column].plot([t * 1e6 - at_us for t in time], [v * 1e3 for v in value], linewidth=0.8)
        time, value = window(rx_time, rx_out, start_s, end_s)
        axes[1][column].plot([t * 1e6 - at_us for t in time], value, linewidth=0.5)
        axes[0][column].set_title(f"PA step {name}", fontsize=10)
        axes[1][column].set_xlabel("Time from the step (us)")
        for row in axes:
            row[column].grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("V_bq (mV)")
    axes[1][0].set_ylabel("rx_out (V)")
    save(pyplot, fig, path)


def plot_ber(pyplot, rows, path):
    fig, axes = figure(pyplot)
    axes.plot([row[0] for row in rows], [row[2] for row in rows], marker="o", linewidth=1.0)
    bits = sorted({row[1] for row in rows})
    count = f"{bits[0]} bits" if len(bits) == 1 else "bits per step as recorded"
    axes.set_xlabel("Step across the ammeter (mV)")
    axes.set_ylabel("Bit errors")
    axes.set_title(f"Bit errors of the model with noise, {count}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    save(pyplot, fig, path)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

PLOTS = ("gain", "step", "ber")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a signoff run")
    parser.add_argument("run", help="root of a signoff run, such as build/signoff/amrx")
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)}; all by default")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args()
    wanted = arguments.plots or list(PLOTS)
    unknown = [name for name in wanted if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")

    # every record is read before anything is drawn
    records = {}
    if "gain" in wanted:
        records["gain"] = {corner: gain_record(arguments.run, corner) for corner in CORNERS}
    if "step" in wanted:
        records["step"] = step_records(arguments.run)
    if "ber" in wanted:
        records["ber"] = ber_record(arguments.run)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    drawers = {"gain": plot_gain, "step": plot_step, "ber": plot_ber}
    for name in wanted:
        drawers[name](pyplot, records[name], os.path.join(arguments.out, f"plot_{name}.png"))


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        sys.exit(1)
