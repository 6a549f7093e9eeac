#!/usr/bin/env python3
# ============================================================================
# model.py            block fits, real-number model run, model against chain
# ============================================================================

import concurrent.futures
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402
from deck import BenchError, servo_with_integrator, supplied  # noqa: E402
from mismatch import reseeded  # noqa: E402

MODEL = os.path.join(ROOT, "build", "sim", "amrx_model.vvp")
RUNS_AT_ONCE = 4  # decks and model runs at once; the fault run has the machine nearly to itself
GAIN_HZ = 1e6
SINE_MV = 0.2
SEED = 1
BITS = 10000
STEP_BITS = 100
STEP_MA = 10
SWEEP_STEPS_MV = (0.1, 0.2, 0.3, 0.4, 0.5)
SWEEP_BITS = 2000
SWEEP_CORNER = "tt"
SLICER_SEEDS = 40
QUIET_US = 200
QUIET_SEED = 7

# ngspice lines that void a run: its own errors, an aborted analysis and the
# transient fallback of an operating point that was not found
FAILURE = re.compile(r"error|aborted|Transient op", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def servo_open(cells):
    """amrx_servo with its integrator nodes a1 and a2 brought out as ports,
    so a bench can hold the integrator voltage."""
    ports, body = servo_with_integrator(cells)
    return f".subckt amrx_servo_open {ports} a1 a2{body}.ends amrx_servo_open\n"


# chain nodes that the block decks hold under other names as well
ALIASES = {"xservo.a1": ("a1",), "xservo.a2": ("a2",), "tap": ("tap", "servo_out"),
           "bq_p": ("bq_p", "bq_p_load"), "bq_n": ("bq_n", "bq_n_load")}


def chain_nodeset(record, prefix="xdut."):
    """.nodeset lines for the block decks from an op dump of the chain, its
    instance prefix taken off; a name that a deck lacks is ignored there."""
    lines = []
    for name, values in record.items():
        if "#" in name or "(" in name or name.startswith("n.") or not name.startswith(prefix):
            continue
        local = name[len(prefix):]
        for alias in ALIASES.get(local, (local,)):
            lines.append(f".nodeset v({alias})={values[0]:.9g}")
    if not any(line.startswith(".nodeset v(a1)=") for line in lines):
        raise BenchError("the chain's op dump holds no servo integrator node")
    return "\n".join(lines) + "\n"


class Decks:

    def __init__(self, directory, header, cells):
        self.directory = directory
        self.files = {"header.spice": header, "cells.spice": cells + "\n", "servo_open.inc": servo_open(cells),
                      "nodeset.inc": ""}

    def run(self, name, point=None, tolerated=None, folder_name=None, header=None, option=None):
        """Runs benches/model_NAME.sp in its own folder; point holds .param
        lines for point.inc, header stands in for the corner's header, and
        option is one more option line for the control section.
        Returns the folder and ngspice's output."""
        folder = os.path.join(self.directory, folder_name or name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(ROOT, "benches", f"model_{name}.sp")) as handle:
            deck = handle.read().replace("$ROOT", ROOT)
        if option:
            deck, count = re.subn(r"(?m)^set num_threads=1$", f"set num_threads=1\n{option}", deck)
            if count != 1:
                raise BenchError(f"model_{name}.sp has no 'set num_threads=1' line to add '{option}' after")
        params = "".join(f".param {key} = {value:.9g}\n" for key, value in (point or {}).items())
        files = dict(self.files, **{"point.inc": params, "run.sp": deck})
        if header is not None:
            files["header.spice"] = header
        for file_name, content in files.items():
            with open(os.path.join(folder, file_name), "w") as handle:
                handle.write(content)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(output)
        failed = [line for line in output.splitlines() if FAILURE.search(line)]
        if tolerated:
            failed = [line for line in failed if not tolerated.search(line)]
        if result.returncode != 0 or failed:
            reason = failed[0].strip() if failed else f"exit {result.returncode}"
            raise BenchError(f"ngspice failed in {folder} ({reason}), see run.log")
        return folder, result.stdout

    def record(self, folder, name, least_rows=2):
        try:
            return fit.columns(os.path.join(folder, name), least_rows)
        except fit.FitError as error:
            raise BenchError(f"{folder}: {error}")


# The servo at its clamp rests on a point that its anti-windup loop does not
# hold in time (doc/notes/amrx_servo_limit_cycle_rest.rst), and Newton's
# usual way to it can end in the transient fallback. Source stepping first,
# then gmin in steps of 2, are tried in that order; every try must end on a
# DC point.
LIMIT_AIDS = (None, "option gminsteps=0", "option gminfactor=2")


def clamp_point(decks):
    """The servo_limit deck's run with the first of LIMIT_AIDS whose point
    needs no transient fallback; other failures end the bench at once."""
    fallbacks = []
    for index, option in enumerate(LIMIT_AIDS):
        try:
            return decks.run("servo_limit", option=option, folder_name="servo_limit" if index == 0
                             else f"servo_limit_{index}")
        except BenchError as error:
            if "Transient op" not in str(error):
                raise
            fallbacks.append(option or "default options")
    raise BenchError(f"servo_limit: every try fell to the transient fallback ({', '.join(fallbacks)})")


def mismatch_header(header, seed):
    """The corner's header with every model section that the kit also gives
    with mismatch swapped for that one, and the seed set."""
    swapped = []

    def swap(match):
        path, section = match.group(2), match.group(3)
        try:
            with open(path) as handle:
                library = handle.read()
        except OSError as error:
            raise BenchError(f"header names a library that cannot be read: {error}")
        if not re.search(rf"(?im)^\.lib\s+{re.escape(section)}_mismatch\s*$", library):
            return match.group(0)
        swapped.append(section)
        return f"{match.group(1)}{section}_mismatch"

    text = re.sub(r"(?m)^(\.lib[ \t]+(\S+)[ \t]+)(\S+?)[ \t]*$", swap, header)
    if not any(section.startswith("mos_") for section in swapped):
        raise BenchError("the header holds no MOS section with a mismatch twin")
    return reseeded(text, seed)


def in_parallel(*jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


# ----------------------------------------------------------------------------
# Block fits
# ----------------------------------------------------------------------------

def fit_blocks(decks, temp_c, vdd):
    """The model's parameters, and the transistor chain's gain at 1 MHz from
    the deck that also gives the block decks their starting point."""
    params = {"temp_c": temp_c}

    # the chain's .ac and its point; ammeter; the chain's noise at the slicer
    # input
    (chain, _), (ammeter, ammeter_out), (noise, noise_out) = in_parallel(
        lambda: decks.run("chain_ac"), lambda: decks.run("ammeter"), lambda: decks.run("chain_noise"))
    nodes = decks.record(chain, "op_nodes.txt", least_rows=1)
    decks.files["nodeset.inc"] = chain_nodeset(nodes)
    vint_chain = fit.column(nodes, "xdut.xservo.a2", chain)[0] - fit.column(nodes, "xdut.xservo.a1", chain)[0]
    freqs, response = fit.complex_response(decks.record(chain, "chain_ac.txt"))
    chain_db = 20 * math.log10(fit.magnitude_at(freqs, response, GAIN_HZ))
    resistances = fit.figures(ammeter_out, ("r_run_ohm", "r_27_ohm", "r_85_ohm"))
    params["amm_r27_ohm"], params["amm_tc1_per_k"] = fit.ammeter(
        temp_c, resistances["r_run_ohm"], resistances["r_27_ohm"], resistances["r_85_ohm"])
    spectrum = decks.record(noise, "chain_noise.txt", least_rows=2 * fit.NOISE_SECTIONS)
    chain_noise = {"freqs": fit.scale(spectrum), "density": fit.column(spectrum, "onoise_spectrum", noise),
                   "total_mv": fit.figures(noise_out, ("noise_out_mv",))["noise_out_mv"]}

    # sense amplifier's output against the tap current; slicer alone, and its
    # trip points over the mismatch seeds
    seeds = list(range(1, SLICER_SEEDS + 1))
    (sense_dc, _), (slicer, _), *seeded = in_parallel(
        lambda: decks.run("sense_dc"), lambda: decks.run("slicer"),
        *[lambda seed=seed: decks.run("slicer_dc", folder_name=f"slicer_seed_{seed}",
                                      header=mismatch_header(decks.files["header.spice"], seed))
          for seed in seeds])
    sweep = decks.record(sense_dc, "sense_dc.txt")
    itap = fit.column(sweep, "i-sweep", sense_dc)
    out = fit.column(sweep, "v(sense_out)", sense_dc)
    vcm = fit.column(sweep, "v(vcm)", sense_dc)
    itap_point = fit.crossing(itap, [a - b for a, b in zip(out, vcm)], 0.0)
    params["sense_tap_ohm"] = fit.slope(itap, out, itap_point, 10e-6)
    params["sense_vout_min_v"] = min(out)
    params["sense_vout_max_v"] = max(out)

    threshold = vdd / 2
    up = decks.record(slicer, "slicer_up.txt")
    down = decks.record(slicer, "slicer_down.txt")
    params["slicer_up_v"], params["slicer_down_v"] = fit.trip_points(
        fit.scale(up), fit.column(up, "v(rx_out)", slicer), fit.scale(down), fit.column(down, "v(rx_out)", slicer),
        threshold)
    edges = decks.record(slicer, "slicer_tran.txt")
    params["slicer_delay_s"] = fit.slicer_delay(
        fit.scale(edges), fit.column(edges, "v(vd)", slicer), fit.column(edges, "v(rx_out)", slicer),
        params["slicer_up_v"], params["slicer_down_v"], threshold)

    # the model slices with the worst seed's trip points; the delay is the
    # nominal slicer's
    trips = {}
    for seed, (folder, _) in zip(seeds, seeded):
        up = decks.record(folder, "slicer_up.txt")
        down = decks.record(folder, "slicer_down.txt")
        trips[seed] = fit.trip_points(fit.scale(up), fit.column(up, "v(rx_out)", folder), fit.scale(down),
                                      fit.column(down, "v(rx_out)", folder), threshold)
    worst = fit.worst_trips(trips)
    params["slicer_up_v"], params["slicer_down_v"] = trips[worst]

    # sense amplifier at its point; servo's integrator voltage against tap current
    (sense_ac, sense_out), (servo_dc, _) = in_parallel(
        lambda: decks.run("sense_ac", {"itap": itap_point}),
        lambda: decks.run("servo_dc", {"vint_start": vint_chain}))
    point = fit.figures(sense_out, ("drop_v", "out_v", "inn_v", "tap_v"))
    freqs, response = fit.complex_response(decks.record(sense_ac, "sense_ac.txt"))
    params["sense_gain"], params["sense_pole_hz"] = fit.single_pole(freqs, response)
    params["sense_vos_v"] = point["inn_v"] - point["drop_v"]
    params["sense_vout0_v"] = (point["out_v"] - params["sense_gain"] * (point["drop_v"] + params["sense_vos_v"])
                               - params["sense_tap_ohm"] * itap_point)

    servo_tap = fit.joined(decks.record(servo_dc, "servo_tap_down.txt"), decks.record(servo_dc, "servo_tap_up.txt"))
    held = fit.scale(servo_tap)
    tap_current = fit.column(servo_tap, "i(vprobe)", servo_dc)
    vint_point = fit.crossing(held, tap_current, itap_point)
    params["servo_gout_s"] = fit.slope(held, tap_current, vint_point, 0.02)
    servo_point = {"vint": vint_point, "vtap": point["tap_v"]}

    # integrator current and capacitance; biquad with the servo held as its
    # load; tap current at the clamp
    (servo_gm, _), (biquad, biquad_out), (_, limit_out) = in_parallel(
        lambda: decks.run("servo_gm", servo_point), lambda: decks.run("biquad", servo_point),
        lambda: clamp_point(decks))
    levels = fit.figures(biquad_out, ("vcm_v", "v_bq"))
    params["vcm_v"] = levels["vcm_v"]
    params["bq_vos_v"] = levels["v_bq"]
    freqs, response = fit.complex_response(decks.record(biquad, "biquad_ac.txt"))
    params["bq_gain"], params["bq_f0_hz"], params["bq_q"] = fit.second_order(freqs, response)
    transfer = fit.joined(decks.record(biquad, "biquad_dc_down.txt"), decks.record(biquad, "biquad_dc_up.txt"))
    params["bq_clip_v"] = fit.clip_level(fit.column(transfer, "v_bq", biquad))

    integrator = fit.joined(decks.record(servo_gm, "servo_int_down.txt"), decks.record(servo_gm, "servo_int_up.txt"))
    v_bq = fit.scale(integrator)
    current = fit.column(integrator, "i(vint)", servo_gm)
    gm, offset = fit.integrator(v_bq, current)
    params["servo_gm_s"], params["servo_vos_v"] = gm, offset
    sides = [fit.boost_side(v_bq, current, gm, offset, side, params["bq_clip_v"]) for side in (1, -1)]
    params["servo_boost_v"], params["servo_boost_gm_s"], params["servo_boost_imax_a"] = fit.weakest_boost(sides)
    admittance = decks.record(servo_gm, "servo_cap.txt")
    params["servo_c_f"] = integrating_capacitance(admittance, servo_gm)

    limits = fit.figures(limit_out, ("itap_vbq_pos", "itap_vbq_neg"))
    params["servo_itap_min_a"] = min(limits.values())
    params["servo_itap_max_a"] = max(limits.values())
    if not params["servo_itap_min_a"] < itap_point < params["servo_itap_max_a"]:
        raise BenchError(f"the point's tap current {itap_point:.4g} A lies outside the servo's limits")

    # The chain's noise at the slicer input, with the servo's and biquad's
    # own sources, goes to the slicer alone. The generator's lowpass and pole
    # sit at the biquad's f0 and the sense amplifier's pole, and its sections
    # fill in the rest.
    tail = (params["bq_f0_hz"], params["bq_q"], params["sense_pole_hz"])
    deviations, chain_noise["fit_worst"] = fit.shaped_noise(chain_noise["freqs"], chain_noise["density"], *tail)
    params.update(fit.noise_parameters(deviations, *tail))
    chain_noise["slicer_seed"] = worst
    return params, chain_db, chain_noise


def integrating_capacitance(record, folder):
    """Capacitance across the held integrator from its admittance; the
    source's current is -jwC for a capacitance C."""
    freqs = fit.scale(record)
    real = fit.column(record, "real(i(vint))", folder)
    imag = fit.column(record, "imag(i(vint))", folder)
    values = []
    for f, conductance, susceptance in zip(freqs, real, imag):
        if abs(conductance) > 0.1 * abs(susceptance) or susceptance >= 0:
            raise BenchError(f"{folder}: the held integrator is not capacitive at {f:.3g} Hz")
        values.append(-susceptance / (2 * math.pi * f))
    if max(values) > 1.05 * min(values):
        raise BenchError(f"{folder}: the integrating capacitance moves with frequency")
    return sum(values) / len(values)


# ----------------------------------------------------------------------------
# Model and chain
# ----------------------------------------------------------------------------

def run_model(params_file, *options):
    if not os.path.exists(MODEL):
        raise BenchError(f"no model {MODEL}; make all builds it")
    command = ["vvp", "-n", MODEL, f"+params={params_file}"] + list(options)
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"FATAL|ERROR", output):
        raise BenchError(f"model run failed: {' '.join(command[3:])}: {output.strip()[-500:]}")
    return output


def model_errors(params_file, bits, step_mv, noise):
    output = run_model(params_file, f"+bits={bits}", f"+step_mv={step_mv}", f"+noise={noise}", f"+seed={SEED}")
    found = fit.figures(output, ("bit_errors", "bits_checked"))
    if found["bits_checked"] < bits:
        raise BenchError(f"the model checked {found['bits_checked']:.0f} of {bits} bits")
    return int(found["bit_errors"])


def quiet_record(params_file, directory, noise):
    """Slicer input of a quiet run, one sample a nanosecond."""
    path = os.path.join(directory, f"quiet_noise_{noise}.txt")
    output = run_model(params_file, f"+quiet_us={QUIET_US}", "+sample_ns=1", f"+record={path}", f"+noise={noise}",
                       f"+seed={QUIET_SEED}")
    found = fit.figures(output, ("samples",))
    if found["samples"] != QUIET_US * 1000:
        raise BenchError(f"the quiet run wrote {found['samples']:.0f} samples")
    return path


def main():
    directory = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, cells = supplied()
    decks = Decks(directory, header, cells)

    params, chain_db, chain_noise = fit_blocks(decks, temp_c, vdd)
    params_file = os.path.join(directory, "amrx_model.params")
    with open(params_file, "w") as handle:
        handle.write(fit.parameter_text(params, f"amrx model parameters, corner {corner}, from the block decks"))
    print(f"parameters in {params_file}:")
    for name in fit.NAMES:
        print(f"  {name:<20} {params[name]:.6g}")

    # model runs four at a time
    jobs = {
        "gain": lambda: fit.figures(run_model(params_file, f"+sine_hz={GAIN_HZ:.0f}", f"+sine_mv={SINE_MV}",
                                              "+noise=0"), ("gain_db",))["gain_db"],
        "errors_03": lambda: model_errors(params_file, BITS, 0.3, 1),
        "errors_05": lambda: model_errors(params_file, BITS, 0.5, 1),
        "step": lambda: fit.figures(run_model(
            params_file, f"+bits={STEP_BITS}", "+step_mv=0.5", "+noise=0", f"+step_ma={STEP_MA}",
            "+step_a=0", f"+step_b={STEP_BITS // 2}"), ("first_bit_us",))["first_bit_us"],
        "quiet_1": lambda: quiet_record(params_file, directory, 1),
        "quiet_0": lambda: quiet_record(params_file, directory, 0),
    }
    if corner == SWEEP_CORNER:
        for step_mv in SWEEP_STEPS_MV:
            jobs[f"sweep_{step_mv}"] = (lambda step=step_mv: model_errors(params_file, SWEEP_BITS, step, 1))
    results = dict(zip(jobs, in_parallel(*jobs.values())))

    if corner == SWEEP_CORNER:
        with open(os.path.join(directory, "ber_sweep.csv"), "w") as handle:
            handle.write("step_mv,bits,bit_errors\n")
            for step_mv in SWEEP_STEPS_MV:
                handle.write(f"{step_mv},{SWEEP_BITS},{results[f'sweep_{step_mv}']}\n")

    model_noise_mv = fit.record_rms(results["quiet_1"], results["quiet_0"]) * 1e3
    print(f"slicer_worst_seed = {chain_noise['slicer_seed']}")
    print(f"slicer_trip_up_mv = {params['slicer_up_v'] * 1e3:.3f}")
    print(f"slicer_trip_down_mv = {params['slicer_down_v'] * 1e3:.3f}")
    print(f"noise_fit_worst = {chain_noise['fit_worst']:.3f}")
    print(f"noise_out_mv = {chain_noise['total_mv']:.4f}")
    print(f"model_noise_mv = {model_noise_mv:.4f}")
    print(f"model_noise_ratio = {model_noise_mv / chain_noise['total_mv']:.4f}")
    print(f"gain_model_db = {results['gain']:.3f}")
    print(f"gain_chain_db = {chain_db:.3f}")
    print(f"gain_error_db = {abs(results['gain'] - chain_db):.3f}")
    print(f"bit_errors_10k = {results['errors_03']}")
    print(f"bit_errors_10k_05 = {results['errors_05']}")
    print(f"first_bit_us = {results['step']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, KeyError, ValueError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
