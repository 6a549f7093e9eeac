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


def trip_distance(up, down):
    """Farther of the two trip points from zero input."""
    return max(up, -down)


def worst_trips(trips):
    """trips: {seed: (up, down)}. The seed whose farther trip point lies
    farthest from zero, the lower seed on a tie."""
    if not trips:
        raise FitError("no seed gave trip points")
    return max(sorted(trips), key=lambda seed: trip_distance(*trips[seed]))


# ----------------------------------------------------------------------------
# Shaped noise
# ----------------------------------------------------------------------------

# The model draws its noise every NOISE_STEP_S and interpolates linearly onto
# its 1 ns step. Bandpass sections, three a decade, each fed by its own draw,
# are summed and shaped by one second-order lowpass and one pole.
NOISE_STEP_S = 10e-9
MODEL_STEP_S = 1e-9
NOISE_SECTIONS = 14
NOISE_LOWEST_HZ = 1e3
NOISE_SECTION_Q = 1.0
# the generator's bilinear sections have their zero at 50 MHz, so the fit
# stops well short of it
NOISE_FIT_TOP_HZ = 30e6
# the worst ratio of fitted to given density is taken where the density is
# at least this share of its peak
NOISE_JUDGED_SHARE = 0.1


def section_frequencies():
    return [NOISE_LOWEST_HZ * 10 ** (index / 3) for index in range(NOISE_SECTIONS)]


def bilinear(numerator, denominator, step_s):
    """Digital (b, a) of an analog section of at most second order, given by
    its coefficients in s from the constant up, with a[0] = 1."""
    k = 2 / step_s

    def mapped(c0, c1, c2):
        return (c0 + c1 * k + c2 * k * k, 2 * c0 - 2 * c2 * k * k, c0 - c1 * k + c2 * k * k)

    b = mapped(*numerator)
    a = mapped(*denominator)
    return tuple(value / a[0] for value in b), tuple(value / a[0] for value in a)


def warped(frequency, step_s):
    """Analog angular frequency that the bilinear map puts at frequency."""
    if not 0 < frequency < 0.5 / step_s:
        raise FitError(f"{frequency:.4g} Hz lies outside the noise generator's band")
    return 2 / step_s * math.tan(math.pi * frequency * step_s)


def bandpass_section(frequency, q, step_s):
    w = warped(frequency, step_s)
    return bilinear((0, 1 / (q * w), 0), (1, 1 / (q * w), 1 / (w * w)), step_s)


def lowpass_section(frequency, q, step_s):
    w = warped(frequency, step_s)
    return bilinear((1, 0, 0), (1, 1 / (q * w), 1 / (w * w)), step_s)


def pole_section(frequency, step_s):
    w = warped(frequency, step_s)
    return bilinear((1, 0, 0), (1, 1 / w, 0), step_s)


def section_power(section, frequency, step_s):
    """|H|^2 of a digital section at frequency."""
    b, a = section
    z = cmath.exp(-2j * math.pi * frequency * step_s)
    return abs((b[0] + b[1] * z + b[2] * z * z) / (a[0] + a[1] * z + a[2] * z * z)) ** 2


def interpolation_power(frequency, step_s=NOISE_STEP_S, fine_s=MODEL_STEP_S):
    """Power response of linear interpolation from step_s onto fine_s."""
    ratio = step_s / fine_s
    x = math.pi * frequency * fine_s
    if math.sin(x) == 0:
        return 1.0
    return (math.sin(x * ratio) / (ratio * math.sin(x))) ** 4


def noise_shape(lowpass_hz, lowpass_q, pole_hz, step_s=NOISE_STEP_S):
    """The sections: (bandpass list, tail)."""
    bands = [bandpass_section(f, NOISE_SECTION_Q, step_s) for f in section_frequencies()]
    tail = [lowpass_section(lowpass_hz, lowpass_q, step_s), pole_section(pole_hz, step_s)]
    return bands, tail


def section_densities(frequency, shape, step_s=NOISE_STEP_S):
    """One-sided density (V^2/Hz) at frequency that each section gives on the
    model's step for a draw of unit variance."""
    bands, tail = shape
    common = 2 * step_s * interpolation_power(frequency, step_s)
    for section in tail:
        common *= section_power(section, frequency, step_s)
    return [common * section_power(section, frequency, step_s) for section in bands]


def nonnegative_least_squares(rows, targets, sweeps=20000):
    """Weights w >= 0 that minimise |rows w - targets|, by coordinate descent
    on the normal equations."""
    size = len(rows[0])
    gram = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * target for row, target in zip(rows, targets)) for i in range(size)]
    if any(gram[i][i] <= 0 for i in range(size)):
        raise FitError("a noise section adds nothing where the density is given")
    weights = [0.0] * size
    for _ in range(sweeps):
        largest = 0.0
        for i in range(size):
            step = (right[i] - sum(gram[i][j] * weights[j] for j in range(size))) / gram[i][i]
            new = max(0.0, weights[i] + step)
            largest = max(largest, abs(new - weights[i]))
            weights[i] = new
        if largest <= 1e-12 * max(weights):
            break
    return weights


def band_power(density, low, high, per_decade=200):
    """Integral of density(f) from low to high, trapezoids on a log grid."""
    count = max(1, int(math.ceil(math.log10(high / low) * per_decade)))
    freqs = [low * (high / low) ** (index / count) for index in range(count + 1)]
    values = [density(f) for f in freqs]
    return sum((freqs[i + 1] - freqs[i]) * (values[i] + values[i + 1]) / 2 for i in range(count))


def shaped_noise(freqs, density, lowpass_hz, lowpass_q, pole_hz):
    """Standard deviation of each section's draw, so that the model's density
    follows density (V/rtHz at freqs, rising frequency from 1 kHz). The fit
    is by relative error up to NOISE_FIT_TOP_HZ, and one factor then gives
    the density's own power up to there. Returns the deviations and the
    worst ratio of fitted to given density (in V/rtHz) where the density is
    at least NOISE_JUDGED_SHARE of its peak, up to the fit's top."""
    if len(freqs) != len(density):
        raise FitError("noise record with unequal columns")
    if any(not math.isfinite(value) or value <= 0 for value in list(freqs) + list(density)):
        raise FitError("noise record with a value that is not positive")
    if any(high <= low for low, high in zip(freqs, freqs[1:])):
        raise FitError("noise record not in rising frequency")
    if freqs[0] > NOISE_LOWEST_HZ * 1.01 or freqs[-1] < NOISE_FIT_TOP_HZ:
        raise FitError(f"the noise record spans {freqs[0]:.4g} to {freqs[-1]:.4g} Hz")
    fitted_points = [(f, value) for f, value in zip(freqs, density) if f <= NOISE_FIT_TOP_HZ]
    if len(fitted_points) < 2 * NOISE_SECTIONS:
        raise FitError(f"{len(fitted_points)} noise points for {NOISE_SECTIONS} sections")

    shape = noise_shape(lowpass_hz, lowpass_q, pole_hz)
    rows = [[power / value ** 2 for power in section_densities(f, shape)] for f, value in fitted_points]
    weights = nonnegative_least_squares(rows, [1.0] * len(rows))
    if not any(weights):
        raise FitError("no noise section fits")

    def model_density(f):
        return sum(w * p for w, p in zip(weights, section_densities(f, shape)))

    def given_density(f):
        return log_interpolate(freqs, [value ** 2 for value in density], f)

    top = fitted_points[-1][0]
    factor = band_power(given_density, freqs[0], top) / band_power(model_density, freqs[0], top)
    weights = [w * factor for w in weights]

    floor = NOISE_JUDGED_SHARE * max(value for _, value in fitted_points)
    ratios = [math.sqrt(sum(w * r for w, r in zip(weights, row))) for row, (_, value) in zip(rows, fitted_points)
              if value >= floor]
    worst = max(ratios, key=lambda ratio: abs(math.log(ratio)))
    return [math.sqrt(w) for w in weights], worst


def noise_parameters(deviations, lowpass_hz, lowpass_q, pole_hz):
    """The model's noise_* parameters."""
    if len(deviations) != NOISE_SECTIONS:
        raise FitError(f"{len(deviations)} noise deviations for {NOISE_SECTIONS} sections")
    values = {"noise_step_s": NOISE_STEP_S, "noise_section_q": NOISE_SECTION_Q, "noise_lowpass_hz": lowpass_hz,
              "noise_lowpass_q": lowpass_q, "noise_pole_hz": pole_hz}
    for index, (frequency, deviation) in enumerate(zip(section_frequencies(), deviations), start=1):
        values[f"noise_hz_{index}"] = frequency
        values[f"noise_v_{index}"] = deviation
    return values


def record_rms(with_noise, without_noise, least=1000):
    """rms of the difference of two records of one value a line, taken at
    the same instants with and without noise."""
    records = []
    for path in (with_noise, without_noise):
        try:
            with open(path) as handle:
                lines = [line.split() for line in handle if line.strip()]
        except OSError as error:
            raise FitError(f"no record: {error}")
        values = []
        for number, line in enumerate(lines, start=1):
            try:
                if len(line) != 1:
                    raise ValueError
                value = float(line[0])
            except ValueError:
                raise FitError(f"{path}: line {number} is no single number")
            if not math.isfinite(value):
                raise FitError(f"{path}: line {number} holds nan or inf")
            values.append(value)
        if len(values) < least:
            raise FitError(f"{path}: {len(values)} samples, fewer than {least}")
        records.append(values)
    if len(records[0]) != len(records[1]):
        raise FitError(f"records of {len(records[0])} and {len(records[1])} samples")
    return math.sqrt(sum((a - b) ** 2 for a, b in zip(*records)) / len(records[0]))


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

NAMES = (
    "temp_c", "amm_r27_ohm", "amm_tc1_per_k",
    "sense_gain", "sense_pole_hz", "sense_vout0_v", "sense_vos_v", "sense_vout_min_v", "sense_vout_max_v",
    "sense_tap_ohm",
    "bq_gain", "bq_f0_hz", "bq_q", "bq_vos_v", "bq_clip_v",
    "servo_gm_s", "servo_c_f", "servo_gout_s", "servo_vos_v", "servo_boost_v", "servo_boost_gm_s",
    "servo_boost_imax_a", "servo_itap_min_a", "servo_itap_max_a",
    "slicer_up_v", "slicer_down_v", "slicer_delay_s",
    "noise_step_s", "noise_section_q", "noise_lowpass_hz", "noise_lowpass_q", "noise_pole_hz",
    "vcm_v",
) + tuple(f"noise_{kind}_{index}" for index in range(1, NOISE_SECTIONS + 1) for kind in ("hz", "v"))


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


