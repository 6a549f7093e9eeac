# ============================================================================
# fit.py              model parameters from block simulation records
# ============================================================================

import cmath
import math
import re

FIGURE = re.compile(r"^\s*(?:[A-Za-z_][A-Za-z0-9_]*\.)*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def columns(path, least_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames,
    by name; the scale is the first column."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"no record: {error}")
    if len(lines) < least_rows + 1:
        raise FitError(f"{path}: fewer than {least_rows} rows")
    names = lines[0]
    try:
        float(names[0])
        raise FitError(f"{path}: no header line")
    except ValueError:
        pass
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(names):
            raise FitError(f"{path}: line {number} has {len(line)} values for {len(names)} names")
        try:
            row = [float(value) for value in line]
        except ValueError:
            raise FitError(f"{path}: line {number} is no number")
        if any(math.isnan(value) or math.isinf(value) for value in row):
            raise FitError(f"{path}: line {number} holds nan or inf")
        rows.append(row)
    return {name: list(values) for name, values in zip(names, zip(*rows))}


def joined(*records):
    """Pieces of one sweep as one record in the scale's order; a scale value
    met twice keeps its first row."""
    names = list(records[0])
    if any(list(record) != names for record in records):
        raise FitError("records with different columns")
    rows = {}
    for record in records:
        for row in zip(*record.values()):
            rows.setdefault(row[0], row)
    ordered = [rows[key] for key in sorted(rows)]
    return {name: [row[index] for row in ordered] for index, name in enumerate(names)}


def column(record, name, path=""):
    if name not in record:
        raise FitError(f"{path}: no column {name}")
    return record[name]


def scale(record):
    return next(iter(record.values()))


def complex_response(record):
    """Frequency and complex response from columns real(h) and imag(h)."""
    real = [value for name, value in record.items() if name.startswith("real(")]
    imag = [value for name, value in record.items() if name.startswith("imag(")]
    if len(real) != 1 or len(imag) != 1:
        raise FitError("expected one real and one imaginary column")
    return scale(record), [complex(a, b) for a, b in zip(real[0], imag[0])]


def figures(text, names):
    """Figures printed as name = number; a later print of a name wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"no {', '.join(missing)} in the output")
    return found


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def interpolate(xs, ys, x):
    if len(xs) < 2:
        raise FitError("fewer than two points")
    low, high = min(xs[0], xs[-1]), max(xs[0], xs[-1])
    if not low <= x <= high:
        raise FitError(f"{x:.6g} lies outside {low:.6g} to {high:.6g}")
    for index in range(len(xs) - 1):
        x0, x1 = xs[index], xs[index + 1]
        if min(x0, x1) <= x <= max(x0, x1):
            if x1 == x0:
                return ys[index]
            return ys[index] + (ys[index + 1] - ys[index]) * (x - x0) / (x1 - x0)
    raise FitError(f"{x:.6g} not bracketed")


def crossings(xs, ys, level, direction=0):
    """Every x where ys crosses level, rising (1), falling (-1) or either (0)."""
    found = []
    for index in range(len(xs) - 1):
        y0, y1 = ys[index] - level, ys[index + 1] - level
        # a point exactly on the level counts with the segment that ends there
        if y0 == 0 or ((y0 < 0) == (y1 < 0) and y1 != 0):
            continue
        rising = y1 > y0
        if direction and (1 if rising else -1) != direction:
            continue
        x0, x1 = xs[index], xs[index + 1]
        found.append(x0 + (x1 - x0) * (0 - y0) / (y1 - y0))
    return found


def crossing(xs, ys, level, direction=0, after=None):
    """The first crossing of level, at or after x = after where given."""
    found = [x for x in crossings(xs, ys, level, direction) if after is None or x >= after]
    if not found:
        kind = {1: "rising ", -1: "falling ", 0: ""}[direction]
        raise FitError(f"no {kind}crossing of {level:.6g}")
    return found[0]


def line(points):
    """Least-squares slope and intercept of (x, y) points."""
    if len(points) < 3:
        raise FitError("fewer than three points for a line")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise FitError("points without spread")
    gradient = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return gradient, mean_y - gradient * mean_x


def slope(xs, ys, centre, half_width):
    """Least-squares slope of the points within half_width of centre."""
    points = [(x, y) for x, y in zip(xs, ys) if abs(x - centre) <= half_width]
    if len(points) < 3:
        raise FitError(f"fewer than three points within {half_width:.3g} of {centre:.6g}")
    return line(points)[0]


def log_interpolate(freqs, values, frequency):
    """Positive values against frequency, interpolated on log scales."""
    if any(value <= 0 for value in values) or any(f <= 0 for f in freqs):
        raise FitError("log interpolation of a value that is not positive")
    logs = [math.log(value) for value in values]
    return math.exp(interpolate([math.log(f) for f in freqs], logs, math.log(frequency)))


# ----------------------------------------------------------------------------
# Responses
# ----------------------------------------------------------------------------

def flat_gain(freqs, response, most_phase_deg=10.0):
    """Signed gain at the lowest frequency, which must lie in the flat band."""
    if len(freqs) < 5 or len(freqs) != len(response):
        raise FitError("too few response points")
    low = response[0]
    if abs(low) == 0:
        raise FitError("zero response at the lowest frequency")
    phase = math.degrees(abs(cmath.phase(low if low.real >= 0 else -low)))
    if phase > most_phase_deg:
        raise FitError(f"phase {phase:.1f} deg at the lowest frequency, not in the flat band")
    return math.copysign(abs(low), low.real)


def single_pole(freqs, response):
    """Signed flat gain and the -3 dB frequency of a lowpass."""
    gain = flat_gain(freqs, response)
    magnitude = [abs(value) for value in response]
    corner = crossing([math.log(f) for f in freqs], magnitude, abs(gain) / math.sqrt(2), -1)
    return gain, math.exp(corner)


def second_order(freqs, response, lowest_share=0.5):
    """Signed DC gain, natural frequency and Q of a second-order lowpass, by
    least squares on K/H = 1 - (w/w0)^2 + j w/(w0 Q) over the points where
    the magnitude is at least lowest_share of the DC gain."""
    gain = flat_gain(freqs, response)
    band = []
    for f, h in zip(freqs, response):
        if abs(h) < lowest_share * abs(gain):
            break
        band.append((2 * math.pi * f, gain / h))
    if len(band) < 5:
        raise FitError("fewer than five points in the band")
    curvature = -sum(w * w * (z.real - 1) for w, z in band) / sum(w ** 4 for w, _ in band)
    damping = sum(w * z.imag for w, z in band) / sum(w * w for w, _ in band)
    if curvature <= 0 or damping <= 0:
        raise FitError("the response is no second-order lowpass")
    omega = 1 / math.sqrt(curvature)
    if omega > band[-1][0] * 4:
        raise FitError("the band ends well below the natural frequency")
    return gain, omega / (2 * math.pi), 1 / (omega * damping)


def magnitude_at(freqs, response, frequency):
    return log_interpolate(freqs, [abs(h) for h in response], frequency)


def input_density(freqs, output_density, response_freqs, response, frequency):
    """Output noise density referred to the input through the response."""
    return log_interpolate(freqs, output_density, frequency) / magnitude_at(response_freqs, response, frequency)


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def ammeter(temp_c, r_run, r_27, r_85):
    """Resistance at 27 C and the first-order coefficient that gives the
    resistance at the run's temperature; away from 27 C by less than 1 K,
    the coefficient comes from 85 C."""
    if min(r_run, r_27, r_85) <= 0:
        raise FitError("ammeter resistance not positive")
    if abs(temp_c - 27) >= 1:
        return r_27, (r_run / r_27 - 1) / (temp_c - 27)
    return r_27, (r_85 / r_27 - 1) / (85 - 27)


def clip_level(v_bq):
    """Largest abs(V_bq) reached on both sides."""
    high, low = max(v_bq), min(v_bq)
    if high <= 0 or low >= 0:
        raise FitError("the sweep does not reach both signs of V_bq")
    return min(high, -low)


def integrator(v_bq, current, half_width=0.02):
    """Small-signal gm at the zero of the integrator current, and the
    input offset that is added to V_bq."""
    zeros = crossings(v_bq, current, 0.0)
    if not zeros:
        raise FitError("the integrator current has no zero")
    zero = min(zeros, key=abs)
    gm = slope(v_bq, current, zero, half_width)
    if gm == 0:
        raise FitError("zero integrator gm")
    return gm, -zero


def boost_side(v_bq, current, gm, offset, side, reach):
    """Threshold, slope and ceiling of the boost on one side (+1 or -1): the
    current beyond gm*v, fitted as a line between 20 % and 80 % of its
    largest value within reach."""
    points = []
    for v, i in zip(v_bq, current):
        u = v + offset
        if u * side > 0 and abs(v) <= reach:
            points.append((abs(u), side * (i - gm * u)))
    points.sort()
    if len(points) < 5:
        raise FitError("too few points beyond the offset")
    ceiling = max(excess for _, excess in points)
    if ceiling <= 0:
        raise FitError("no boost current within reach")
    peak = next(index for index, (_, excess) in enumerate(points) if excess == ceiling)
    rising = []
    for u, excess in points[:peak + 1]:
        if excess < 0.2 * ceiling:
            rising = []
        elif excess <= 0.8 * ceiling:
            rising.append((u, excess))
    if len(rising) < 3:
        raise FitError("too few points on the boost's rise")
    strength, intercept = line(rising)
    if strength <= 0:
        raise FitError("the boost current does not rise")
    return -intercept / strength, strength, ceiling


def weakest_boost(sides):
    """The weaker of the two sides' boosts, parameter by parameter: the higher
    threshold, the lower slope and the lower ceiling."""
    if len(sides) != 2:
        raise FitError("expected two sides")
    return (max(side[0] for side in sides), min(side[1] for side in sides), min(side[2] for side in sides))


def boost_onset(v_bq, current, share=0.01):
    """The smallest |V_bq| at which one boost path's current first reaches
    share of its largest value in the sweep, interpolated; the sweep runs
    outward from zero."""
    if len(v_bq) != len(current):
        raise FitError("sweep and current differ in length")
    if len(v_bq) < 3:
        raise FitError("too few points in the sweep")
    reach = [abs(v) for v in v_bq]
    if any(later <= earlier for earlier, later in zip(reach, reach[1:])):
        raise FitError("the sweep does not run outward from zero")
    if any(math.isnan(i) or math.isinf(i) for i in current):
        raise FitError("the current holds nan or inf")
    ceiling = max(current)
    if ceiling <= 0:
        raise FitError("no boost current in the sweep")
    level = share * ceiling
    index = next(index for index, value in enumerate(current) if value >= level)
    if index == 0:
        return reach[0]
    below, above = current[index - 1], current[index]
    return reach[index - 1] + (level - below) / (above - below) * (reach[index] - reach[index - 1])


def trip_points(up_sweep, up_out, down_sweep, down_out, threshold):
    """Input at which the output rises on the upward sweep and falls on the
    downward sweep."""
    up = crossing(up_sweep, up_out, threshold, 1)
    down = crossing(down_sweep, down_out, threshold, -1)
    if len(crossings(up_sweep, up_out, threshold)) != 1 or len(crossings(down_sweep, down_out, threshold)) != 1:
        raise FitError("the output switches more than once in a sweep")
    if up < down:
        raise FitError(f"rising trip {up:.4g} V below falling trip {down:.4g} V")
    return up, down


def slicer_delay(times, v_in, out, up, down, threshold):
    """The worse of the rising and falling delays, each from the input's
    crossing of its trip point to the output's crossing of threshold."""
    rise_in = crossing(times, v_in, up, 1)
    rise_out = crossing(times, out, threshold, 1, after=rise_in)
    fall_in = crossing(times, v_in, down, -1, after=rise_out)
    fall_out = crossing(times, out, threshold, -1, after=fall_in)
    return max(rise_out - rise_in, fall_out - fall_in)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

NAMES = (
    "temp_c", "amm_r27_ohm", "amm_tc1_per_k",
    "sense_gain", "sense_pole_hz", "sense_vout0_v", "sense_vos_v", "sense_vout_min_v", "sense_vout_max_v",
    "sense_tap_ohm", "sense_en_v_rthz",
    "bq_gain", "bq_f0_hz", "bq_q", "bq_vos_v", "bq_clip_v", "bq_en_v_rthz",
    "servo_gm_s", "servo_c_f", "servo_gout_s", "servo_vos_v", "servo_boost_v", "servo_boost_gm_s",
    "servo_boost_imax_a", "servo_itap_min_a", "servo_itap_max_a",
    "slicer_up_v", "slicer_down_v", "slicer_delay_s",
    "vcm_v",
)


def parameter_text(values, comment=""):
    missing = [name for name in NAMES if name not in values]
    unknown = [name for name in values if name not in NAMES]
    if missing or unknown:
        raise FitError(f"parameters missing: {missing}, unknown: {unknown}")
    bad = [name for name in NAMES if not math.isfinite(values[name])]
    if bad:
        raise FitError(f"parameters not finite: {bad}")
    width = max(len(name) for name in NAMES)
    lines = [f"# {line}" for line in comment.splitlines()]
    lines += [f"{name:<{width}}  {values[name]:.6e}" for name in NAMES]
    return "\n".join(lines) + "\n"
