import numpy as np
from scipy.interpolate import CubicSpline

# kit mismatch coefficients of sg13_hv devices: threshold sigma in V um and
# relative mobility sigma in um, each over the square root of the gate area
PELGROM = {
    "nmos": (7.0e-3, 0.005),
    "pmos": (4.5e-3, 0.004),
}

HARMONICS = 10
POINTS = 4096


class ModelError(Exception):
    pass


def _finite(*values):
    for value in values:
        if not np.all(np.isfinite(np.asarray(value, dtype=complex))):
            raise ModelError("a model input is not finite")


# loop gain

def loop_gain_at(frequency, loop, at):
    """Complex loop gain at `at` Hz, interpolated on log frequency.

    Magnitude is interpolated in dB and phase unwrapped, so a one-pole
    response is followed closely between points of a decade sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    _finite(frequency, loop)
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("loop frequencies must be positive and increasing")
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < frequency[0]) or np.any(at > frequency[-1]):
        raise ModelError(
            f"{at.min():g} to {at.max():g} Hz is outside the loop sweep "
            f"({frequency[0]:g} to {frequency[-1]:g} Hz)"
        )
    if np.any(loop == 0):
        raise ModelError("loop gain is zero at a sweep point")
    axis = np.log10(frequency)
    magnitude = np.interp(np.log10(at), axis, 20 * np.log10(np.abs(loop)))
    phase = np.interp(np.log10(at), axis, np.unwrap(np.angle(loop)))
    return 10 ** (magnitude / 20) * np.exp(1j * phase)


def open_loop_figures(frequency, loop, level):
    """DC gain in dB and the finite-gain error of a unity-gain follower at `level`."""
    gain = abs(complex(np.asarray(loop)[0]))
    _finite(gain, level)
    return {"gain_db": 20 * np.log10(gain), "gain_error_v": level / (1 + gain)}


# output stage

def harmonics(samples, count=HARMONICS):
    """Complex amplitudes of harmonics 1 to `count` of one period of samples."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2 * count + 2:
        raise ModelError(f"{samples.size} samples cannot resolve {count} harmonics")
    spectrum = np.fft.rfft(samples) * (2.0 / samples.size)
    return spectrum[1:count + 1]


def _spline(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite(x, y)
    if x.size < 4 or x.size != y.size:
        raise ModelError(f"{what}: at least 4 points of equal length needed")
    if np.any(np.diff(x) <= 0):
        raise ModelError(f"{what}: sweep is not increasing")
    return CubicSpline(x, y)


class OutputStage:
    """Static transfer of the output stage seen from its gates.

    gate is the mean of the two output gates (a and b), which the folded
    cascode drives through the two equal Miller capacitors. It is swept
    against the current that the output sources at the rest level, and
    against the output level with no load. The two add, since the gates'
    dependence on level (the output devices' drain conductance) is small
    and nearly linear beside the crossover against current.
    """

    def __init__(self, current, gate_of_current, level, gate_of_level, rest):
        self.by_current = _spline(current, gate_of_current, "gate against current")
        self.by_level = _spline(level, gate_of_level, "gate against level")
        self.current_range = (float(np.min(current)), float(np.max(current)))
        self.level_range = (float(np.min(level)), float(np.max(level)))
        self.rest = float(rest)
        if not self.level_range[0] <= self.rest <= self.level_range[1]:
            raise ModelError(f"rest level {self.rest:g} V is outside the level sweep")

    def gate(self, level, current):
        level = np.asarray(level, dtype=float)
        current = np.asarray(current, dtype=float)
        if level.min() < self.level_range[0] or level.max() > self.level_range[1]:
            raise ModelError(
                f"output {level.min():.3f} to {level.max():.3f} V is outside the level "
                f"sweep ({self.level_range[0]:.3f} to {self.level_range[1]:.3f} V)"
            )
        if current.min() < self.current_range[0] or current.max() > self.current_range[1]:
            raise ModelError(
                f"output current {current.min():.3g} to {current.max():.3g} A is outside "
                f"the load sweep"
            )
        return self.by_current(current) + self.by_level(level) - self.by_level(self.rest)

    def slope(self, load_resistance):
        """d(gate)/d(out) along the load line at rest, negative for this stage."""
        return float(self.by_current(0.0, 1) / load_resistance + self.by_level(self.rest, 1))


def follower_range(vin, vout, rest, limit):
    """Indexes of the first and last input levels, around `rest`, between
    which the follower's incremental gain stays within `limit` of one.

    The gain is taken between neighbouring points, so it counts the loop
    gain and the common-mode error alike.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    _finite(vin, vout)
    if vin.size < 3 or vin.size != vout.size or np.any(np.diff(vin) <= 0):
        raise ModelError("level sweep must be increasing, with at least 3 points")
    if not vin[0] < rest < vin[-1]:
        raise ModelError(f"rest level {rest:g} V is outside the level sweep")
    inside = np.abs(1 - np.diff(vout) / np.diff(vin)) <= limit
    start = int(np.searchsorted(vin, rest)) - 1
    if not inside[start]:
        raise ModelError(f"the follower's gain is not within {limit:g} of one at {rest:g} V")
    low = start
    while low > 0 and inside[low - 1]:
        low -= 1
    high = start
    while high < inside.size - 1 and inside[high + 1]:
        high += 1
    return low, high + 1


def output_drive(stage, amplitude, frequency, load_resistance, load_capacitance,
                 points=POINTS):
    """Gate drive over one period of a sine at the output, around the rest level.

    The load returns to the rest level, so its current is zero at rest.
    """
    phase = 2 * np.pi * np.arange(points) / points
    level = stage.rest + amplitude * np.sin(phase)
    current = (level - stage.rest) / load_resistance + (
        load_capacitance * amplitude * 2 * np.pi * frequency * np.cos(phase)
    )
    return stage.gate(level, current)


def distortion(stage, loop_frequency, loop, amplitude, frequency, load_resistance,
               load_capacitance, count=HARMONICS):
    """Closed-loop output harmonics 2 to `count`, complex, in V.

    Harmonic k of the gate drive, D_k, is the output stage's error at its
    input. With the Miller capacitors driven by the first stage's current,
    the stage alone would put D_k / (1 - g) on the output, g being the gate's
    linear slope against the output. The loop divides that by 1 + T at
    k times the signal frequency.
    """
    if amplitude <= 0 or frequency <= 0:
        raise ModelError("amplitude and frequency must be positive")
    drive = output_drive(stage, amplitude, frequency, load_resistance, load_capacitance)
    gate = harmonics(drive, count)
    slope = stage.slope(load_resistance)
    if not slope < 1:
        raise ModelError(f"gate slope {slope:.3g} leaves no output-stage gain")
    order = np.arange(2, count + 1)
    loop_gain = loop_gain_at(loop_frequency, loop, order * frequency)
    return gate[1:] / ((1 - slope) * (1 + loop_gain))


def thd_dbc(errors, amplitude):
    """THD in dBc of the harmonics `errors` on a fundamental of `amplitude`."""
    errors = np.asarray(errors, dtype=complex)
    _finite(errors, amplitude)
    if amplitude <= 0:
        raise ModelError("no fundamental")
    total = np.sqrt(np.sum(np.abs(errors) ** 2))
    if total <= 0:
        raise ModelError("no distortion, THD is undefined")
    return float(20 * np.log10(total / amplitude))


# agreement with the transistors

FLOOR_MARGIN_DB = 20.0


def thd_error_db(model_dbc, transistor_dbc, floor_dbc):
    """|model - transistors| in dB, given only on a floor 20 dB under the transistors."""
    _finite(model_dbc, transistor_dbc, floor_dbc)
    if not floor_dbc <= transistor_dbc - FLOOR_MARGIN_DB:
        raise ModelError(
            f"floor {floor_dbc:.1f} dBc is not {FLOOR_MARGIN_DB:g} dB under the "
            f"transistors' THD {transistor_dbc:.1f} dBc"
        )
    return abs(float(model_dbc) - float(transistor_dbc))


# offset

def offset_sigma(pair_gm, groups):
    """Input offset sigma in V from Pelgrom's law.

    Each group is a matched pair of sides: (kind, gm, current, area_um2) of
    one side. A side's threshold and mobility errors change its current by
    gm dVth and I du/u, which the input pair's gm refers to the input. Both
    sides vary, so each group counts twice.
    """
    if not pair_gm > 0:
        raise ModelError("input pair gm must be positive")
    variance = 0.0
    for kind, gm, current, area in groups:
        if kind not in PELGROM:
            raise ModelError(f"no mismatch coefficients for {kind!r}")
        if not (gm > 0 and current > 0 and area > 0):
            raise ModelError(f"{kind} group needs positive gm, current and area")
        threshold, mobility = PELGROM[kind]
        variance += 2 * ((gm * threshold) ** 2 + (current * mobility) ** 2) / (area * pair_gm ** 2)
    return float(np.sqrt(variance))


def offset_samples(pair_gm, groups, count, seed):
    """Input offsets in V of `count` amplifiers drawn from the same law."""
    offset_sigma(pair_gm, groups)
    generator = np.random.default_rng(seed)
    total = np.zeros(count)
    for kind, gm, current, area in groups:
        threshold, mobility = PELGROM[kind]
        for sign in (1, -1):
            error = (gm * generator.normal(0, threshold, count)
                     + current * generator.normal(0, mobility, count)) / np.sqrt(area)
            total += sign * error / pair_gm
    return total


def degenerated_gm(gm, resistance):
    return gm / (1 + gm * resistance)


# slew

def slew_limits(tail_current, miller_capacitance, gate_slope, output_current,
                load_capacitance):
    """Slew limits in V/s: the first stage's and the output stage's own.

    While the first stage slews, its tail current charges the Miller
    capacitors, whose gate ends ramp against the output by gate_slope as the
    load draws more current, so they swing 1 - gate_slope times the output.
    """
    _finite(tail_current, miller_capacitance, gate_slope, output_current, load_capacitance)
    if min(tail_current, miller_capacitance, output_current, load_capacitance) <= 0:
        raise ModelError("slew needs positive currents and capacitances")
    if not gate_slope < 1:
        raise ModelError(f"gate slope {gate_slope:.3g} leaves no output-stage gain")
    return (tail_current / (miller_capacitance * (1 - gate_slope)),
            output_current / load_capacitance)


# noise

def integrated_noise(frequency, density, low, high):
    """RMS noise in V between `low` and `high` Hz of a density in V/rtHz.

    The power density is integrated piecewise as a power law between
    points, which is exact for white and 1/f noise on any grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    _finite(frequency, density)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("noise frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise ModelError("noise density must be positive")
    power = density ** 2
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or high <= low:
        raise ModelError(f"{low:g} to {high:g} Hz is outside the noise sweep")
    low, high = max(low, frequency[0]), min(high, frequency[-1])

    edges = np.concatenate(([low], frequency[(frequency > low) & (frequency < high)], [high]))
    log_power = np.interp(np.log(edges), np.log(frequency), np.log(power))
    total = 0.0
    for index in range(edges.size - 1):
        f1, f2 = edges[index], edges[index + 1]
        p1, p2 = np.exp(log_power[index]), np.exp(log_power[index + 1])
        exponent = np.log(p2 / p1) / np.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * np.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return float(np.sqrt(total))


def density_at(frequency, density, at):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    _finite(frequency, density)
    if np.any(density <= 0):
        raise ModelError("noise density must be positive")
    if not frequency[0] <= at <= frequency[-1]:
        raise ModelError(f"{at:g} Hz is outside the noise sweep")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


# offset trim

TRIM_CODES = (-32, 31)


def trim_step(unit_current, pair_gm):
    """Offset in V that one code step adds: the unit current over gm1."""
    _finite(unit_current, pair_gm)
    if not (unit_current > 0 and pair_gm > 0):
        raise ModelError("the trim step needs a positive unit current and gm1")
    return float(unit_current / pair_gm)


def trim_code(offset, step):
    """Code that a search finds for `offset` at a temperature of step `step`:
    -offset / step to the nearest code, clamped to the word."""
    _finite(offset, step)
    if not step > 0:
        raise ModelError(f"trim step {step:g} V is not positive")
    code = int(np.floor(-offset / step + 0.5))
    return min(max(code, TRIM_CODES[0]), TRIM_CODES[1])


def trim_residual(offset, code, step):
    """Offset left by `code` at a temperature of step `step`. The offset
    itself, threshold mismatch, is taken as constant over temperature."""
    _finite(offset, step)
    if code != int(code) or not TRIM_CODES[0] <= code <= TRIM_CODES[1]:
        raise ModelError(f"code {code} is not a 6-bit two's-complement code")
    if not step > 0:
        raise ModelError(f"trim step {step:g} V is not positive")
    return float(offset + code * step)
