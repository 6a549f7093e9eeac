#!/usr/bin/env python3
# ============================================================================
# mismatch.py         worst of 20 mismatch seeds by a DC bench, then ber
# ============================================================================

import concurrent.futures
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from deck import BenchError, figures, run_in, supplied  # noqa: E402

SEEDS_PER_SAMPLE = 20
LEAD_NS = 3000.0
BITS = 127
BIT_NS = 500.0
LATENCY_NS = 100.0
SWEEPS_AT_ONCE = 3
AGREE_FLOOR = 10e-6
ROOT = os.getcwd()


def seeds_for(sample_seed):
    first = SEEDS_PER_SAMPLE * (sample_seed - 1) + 1
    return list(range(first, first + SEEDS_PER_SAMPLE))


def reseeded(header, seed):
    """The header with only its seed changed."""
    text, count = re.subn(r"(?m)^(\.option\b.*?\bseed=)\d+", lambda m: f"{m.group(1)}{seed}", header)
    if count != 1:
        raise BenchError(f"header has {count} seed lines, expected one")
    return text


def trip_distance(v_bq, probe_up, probe_down):
    """Worse distance from the servo's residual to a slicer trip point. The
    trip points are V_up = V_bq + probe_up and V_down = V_bq + probe_down."""
    v_up = v_bq + probe_up
    v_down = v_bq + probe_down
    return max(v_up - v_bq, v_bq - v_down)


def worst_seed(results):
    """results: {seed: (v_bq, probe_up, probe_down)}; the seed with the largest
    trip distance, the lower seed on a tie."""
    if not results:
        raise BenchError("no seed gave a result")
    return max(sorted(results), key=lambda seed: trip_distance(*results[seed]))


def split_lines(path, what):
    """The non-blank lines of a wrdata file, split into words."""
    try:
        with open(path) as handle:
            return [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"no {what}: {error}")


def agree(seed, v_bq, other, where):
    """Two decks of one seed must hold the same V_bq within 1 %, or within
    10 uV where the residual is under 1 mV: seed 13 of one run held 0.458 uV
    and 0.451 uV, two points of one draw that 1 % of the residual calls apart,
    while another draw moves V_bq by tenths of a millivolt."""
    if abs(other - v_bq) > max(0.01 * abs(v_bq), AGREE_FLOOR):
        raise BenchError(f"seed {seed}: V_bq {v_bq:.6g} V at the point, {other:.6g} V {where}")


def nodeset(path):
    """.nodeset lines for every circuit node of a wrdata dump of an op."""
    rows = split_lines(path, "operating point dump")
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise BenchError(f"{path}: expected a header and one row of equal length")
    lines = []
    for name, value in zip(*rows):
        if "#" in name or "(" in name or name.startswith("n."):
            continue
        try:
            lines.append(f".nodeset v({name})={float(value):.9g}")
        except ValueError:
            raise BenchError(f"{path}: {name} = {value} is no number")
    if not lines:
        raise BenchError(f"{path}: no circuit node")
    return "\n".join(lines) + "\n"


def sampling_instants(lead_ns, bits, latency_ns=LATENCY_NS):
    """The decoder's instants: the centre of every half bit plus its latency."""
    return [(lead_ns + half * BIT_NS / 2 + BIT_NS / 4 + latency_ns) * 1e-9 for half in range(2 * bits)]


def record(path):
    """Columns of a wrdata file with one scale and a header line."""
    lines = split_lines(path, "record")
    if len(lines) < 3:
        raise BenchError(f"{path}: too short")
    width = len(lines[0])
    try:
        rows = [[float(value) for value in line] for line in lines[1:] if len(line) == width]
    except ValueError:
        raise BenchError(f"{path}: unparsed line")
    if len(rows) != len(lines) - 1 or any(value != value for row in rows for value in row):
        raise BenchError(f"{path}: garbled line")
    return list(zip(*rows))


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"record from {times[0]:.4g} s to {times[-1]:.4g} s misses {time:.4g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (time - times[low]) / span


def decision_margin(times, level, pattern, v_bq, distance, instants):
    """Smallest level of the data at the slicer input over the instants, on the
    side that the transmitted half bit asks for and measured from V_bq, less
    the trip distance. Miller decoding ignores the chain's sign, so the sign is
    the one that most samples agree with."""
    signed = []
    for time in instants:
        side = 1.0 if value_at(times, pattern, time) > 0.5 else -1.0
        signed.append(side * (value_at(times, level, time) - v_bq))
    total = sum(signed)
    if total == 0:
        raise BenchError("the record holds no data pattern")
    polarity = 1.0 if total > 0 else -1.0
    return min(polarity * value for value in signed) - distance


def run_deck(deck, folder, header, cells, points=""):
    with open(os.path.join(ROOT, deck)) as handle:
        text = handle.read().replace("$ROOT", ROOT)
    return run_in(folder, {"header.spice": header, "cells.spice": cells + "\n",
                           "nodeset.inc": points, "run.sp": text})


def main():
    directory = os.environ["SIGNOFF_DIR"]
    sample_seed = int(os.environ["SIGNOFF_SEED"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, cells = supplied()

    # each seed's op starts from the seed before, so the points come one by one
    v_bq = {}
    points = {}
    previous = ""
    for seed in seeds_for(sample_seed):
        folder = os.path.join(directory, f"seed_{seed}", "op")
        output = run_deck("benches/mismatch_op.sp", folder, reseeded(header, seed), cells, previous)
        v_bq[seed] = figures(output, ("v_bq",))["v_bq"]
        points[seed] = nodeset(os.path.join(folder, "op_nodes.txt"))
        previous = points[seed]

    # the sweeps are independent, three at a time
    def sweep(seed):
        folder = os.path.join(directory, f"seed_{seed}", "dc")
        output = run_deck("benches/mismatch_dc.sp", folder, reseeded(header, seed), cells, points[seed])
        return figures(output, ("v_bq", "probe_up", "probe_down"))

    with concurrent.futures.ThreadPoolExecutor(max_workers=SWEEPS_AT_ONCE) as pool:
        sweeps = dict(zip(v_bq, pool.map(sweep, v_bq)))
    results = {}
    for seed, trips in sweeps.items():
        agree(seed, v_bq[seed], trips["v_bq"], "in the sweep")
        results[seed] = (v_bq[seed], trips["probe_up"], trips["probe_down"])
        print(f"seed {seed}: v_bq = {v_bq[seed] * 1e3:.3f} mV, up {trips['probe_up'] * 1e3:.3f} mV, "
              f"down {trips['probe_down'] * 1e3:.3f} mV, distance {trip_distance(*results[seed]) * 1e3:.3f} mV")
    seed = worst_seed(results)
    distance = trip_distance(*results[seed])

    # ber transient at the worst
    folder = os.path.join(directory, f"ber_seed_{seed}")
    output = run_deck("benches/mismatch_ber.sp", folder, reseeded(header, seed), cells, points[seed])
    v_bq_dc = results[seed][0]
    agree(seed, v_bq_dc, figures(output, ("v_bq",))["v_bq"], "in the transient")
    decoded = subprocess.run(
        ["vvp", "-n", "build/sim/miller_tb.vvp", f"+samples={folder}/rx_out.txt",
         f"+vth={vdd / 2:.4f}", f"+lead_ns={LEAD_NS:.0f}", f"+bits={BITS}"],
        capture_output=True, text=True)
    if decoded.returncode != 0:
        raise BenchError(f"decoder failed: {(decoded.stdout + decoded.stderr).strip()}")
    errors = figures(decoded.stdout, ("bit_errors",))["bit_errors"]
    times, level, pattern = record(os.path.join(folder, "slicer_in.txt"))
    margin = decision_margin(times, level, pattern, v_bq_dc, distance, sampling_instants(LEAD_NS, BITS))

    print(f"worst_seed = {seed}")
    print(f"offset_mv = {distance * 1e3:.3f}")
    print(f"margin_mv = {margin * 1e3:.3f}")
    print(f"bit_errors = {int(errors)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"mismatch.py: {error}", file=sys.stderr)
        sys.exit(1)
