import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

BAND = 0.02
IREF_NOMINAL = 0.5e-6
SENSE_LIMIT = 0.1e-6

# a settle time is read only from a run that outlasts the 100 us limit
# after the ramp or the enable edge by a margin
AFTER_EDGE_MIN = 200e-6
DISABLED_LIMIT_UA = 0.1
FLOOR_LIMIT_DBC = -75.0
MIN_ROWS = 4
MIN_POINTS_PER_PERIOD = 16

# en levels, judged on pd as a fraction of vdd
PD_OFF = 0.9
PD_ON = 0.1

# out is forced to vss, 1.2 V and vdd for 200 us each, and read over the last
# 50 us of each step, with the 50 us before it as a check that it has settled
LEAK_STEPS = (("leak_vss_na", 200e-6), ("leak_1v2_na", 400e-6), ("leak_vdd_na", 600e-6))
LEAK_WINDOW = 50e-6
LEAK_DRIFT = 0.1
LEAK_DRIFT_FLOOR = 1e-9

FUNCTION_SAMPLES = (319e-6, 619e-6, 919e-6, 1219e-6)
FUNCTION_WINDOW = (1265e-6, 1275e-6)
IQ_WINDOW = (150e-6, 200e-6)

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
SPICE_NUMBER = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE
)
SPICE_SCALES = {
    None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}


class MeasureError(Exception):
    pass


class GateError(MeasureError):
    """A gate failed. Figures that are not gated by it are kept for printing."""

    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = dict(figures or {})


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(str(text).strip())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SPICE_SCALES[suffix]


def vector_key(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\(([^,()]+)\)", name)
    return match.group(1).strip() if match else name


# wrdata reader

def read_wrdata(path, min_rows=MIN_ROWS):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to array, keyed by vector_key, with
    complex vectors joined from their real and imaginary columns.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0]
    if any(NUMBER.fullmatch(name) for name in header):
        raise MeasureError(f"{path}: first line is not a header of vector names")
    rows = lines[1:]
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    width = len(rows[0])
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {width}")
        for field in row:
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path}:{number}: not a number: {field!r}")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data contains NaN or infinity")

    return _assign_columns(path, header, data)


def _assign_columns(path, header, data):
    names = [vector_key(name) for name in header]
    width = data.shape[1]
    table = {}

    # ngspice 45 repeats a complex vector's name over its two columns
    if width == len(names):
        column = 0
        while column < width:
            name = names[column]
            if column > 0 and column + 1 < width and names[column + 1] == name:
                value = data[:, column] + 1j * data[:, column + 1]
                column += 2
            else:
                value = data[:, column]
                column += 1
            table.setdefault(name, value)

    # other writers give each complex name once over two columns
    elif width == 2 * len(names) - 1:
        table[names[0]] = data[:, 0]
        for index, name in enumerate(names[1:]):
            value = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
            table.setdefault(name, value)

    else:
        raise MeasureError(
            f"{path}: {width} data columns do not match header {' '.join(header)}"
        )
    return table


def vector(table, name, real=True):
    key = vector_key(name)
    if key not in table:
        found = ", ".join(sorted(table))
        raise MeasureError(f"vector {name} not in data (found: {found})")
    value = table[key]
    if real:
        if np.iscomplexobj(value):
            raise MeasureError(f"vector {name} is complex, a real vector is needed")
        return np.asarray(value, dtype=float)
    return np.asarray(value, dtype=complex)


def time_scale(table, name="time"):
    time = vector(table, name)
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{name} is not monotonic")
    if time[-1] <= time[0]:
        raise MeasureError(f"{name} does not advance")
    return time


def _strictly_increasing(time, values):
    # drop repeated breakpoint samples, keeping the later value
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], values[keep]


def _crossings(time, values, level, rising):
    offset = values - level
    if rising:
        index = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        index = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    fraction = -offset[index] / (offset[index + 1] - offset[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_average(time, values, start, stop):
    """Time-weighted mean of values between start and stop."""
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:g} to {stop:g} s is outside the data ({time[0]:g} to {time[-1]:g} s)"
        )
    time, values = _strictly_increasing(time, values)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    area = np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))
    return area / (stop - start)


def sample_at(time, values, instants):
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasureError(
            f"sample times {instants} are outside the data ({time[0]:g} to {time[-1]:g} s)"
        )
    time, values = _strictly_increasing(time, values)
    return np.interp(instants, time, values)


# distortion

def harmonic_amplitudes(time, signal, fundamental=1e3, periods=5, harmonics=10,
                        stop=None, points_per_period=4096):
    """Amplitudes of harmonics 1 to `harmonics` over the last whole periods.

    The waveform is resampled on a uniform grid with a cubic spline, then
    transformed over exactly `periods` periods with a rectangular window.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    span = periods / fundamental

    # wrdata keeps 9 digits, so near-coincident breakpoint samples carry a large
    # slope error that a cubic spline turns into ringing. they are dropped.
    if stop is None:
        stop = time[-1]
    start = stop - span
    gap = 1e-5 * span / periods
    keep = np.append(True, np.diff(time) > gap)
    time, signal = time[keep], signal[keep]
    if start < time[0] - gap or stop > time[-1] + gap:
        raise MeasureError(
            f"data ({time[0]:g} to {time[-1]:g} s) do not cover {periods} periods "
            f"ending at {stop:g} s"
        )
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < MIN_POINTS_PER_PERIOD * periods:
        raise MeasureError(
            f"{inside} points in the analysis window, at least "
            f"{MIN_POINTS_PER_PERIOD * periods} needed"
        )

    count = periods * points_per_period
    grid = start + np.arange(count) * (span / count)
    samples = CubicSpline(time, signal)(grid)
    spectrum = np.fft.rfft(samples) * (2.0 / count)
    return np.abs(spectrum[periods * np.arange(1, harmonics + 1)])


def thd_dbc(time, signal, **options):
    """THD in dBc over harmonics 2 to `harmonics` (default 10)."""
    amplitudes = harmonic_amplitudes(time, signal, **options)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    distortion = np.sqrt(np.sum(amplitudes[1:] ** 2))
    if distortion <= 0:
        return -np.inf
    return 20 * np.log10(distortion / amplitudes[0])


def thd_figures(time, vout, vlin, floor_limit=FLOOR_LIMIT_DBC, **options):
    floor = thd_dbc(time, vlin, **options)
    if not floor < floor_limit:
        raise GateError(
            f"analysis floor {floor:.2f} dBc on vlin is not below {floor_limit:g} dBc"
        )
    return {"thd_dbc": thd_dbc(time, vout, **options), "floor_dbc": floor}


# slew

def slew_rates(time, vin, vout):
    """Rising and falling 20 to 80 % slew of vout in V/us, as magnitudes.

    Levels are the input's minimum and maximum. The first input pulse
    frames the edges, and each output edge must start from its settled side.
    """
    time = np.asarray(time, dtype=float)
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    low, high = float(np.min(vin)), float(np.max(vin))
    swing = high - low
    if swing <= 0:
        raise MeasureError("input has no pulse")

    rising = _crossings(time, vin, low + 0.05 * swing, True)
    if rising.size == 0:
        raise MeasureError("input never rises")
    rise_start = rising[0]
    falling = _crossings(time, vin, high - 0.05 * swing, False)
    falling = falling[falling > rise_start]
    if falling.size == 0:
        raise MeasureError("input never falls after its rising edge")
    fall_start = falling[0]
    later = rising[rising > fall_start]
    fall_stop = later[0] if later.size else time[-1]

    level20 = low + 0.2 * swing
    level80 = low + 0.8 * swing
    rise = _edge_rate(time, vout, rise_start, fall_start, level20, level80, True)
    fall = _edge_rate(time, vout, fall_start, fall_stop, level80, level20, False)
    return rise, fall


def _edge_rate(time, vout, start, stop, first_level, second_level, rising):
    edge = "rising" if rising else "falling"
    begin = np.interp(start, time, vout)
    if (rising and begin >= first_level) or (not rising and begin <= first_level):
        raise MeasureError(f"output is not settled before the {edge} edge ({begin:.4g} V)")

    first = _crossings(time, vout, first_level, rising)
    first = first[(first >= start) & (first <= stop)]
    if first.size == 0:
        raise MeasureError(f"{edge} output never crosses {first_level:.4g} V")
    second = _crossings(time, vout, second_level, rising)
    second = second[(second >= first[0]) & (second <= stop)]
    if second.size == 0:
        raise MeasureError(f"{edge} output never crosses {second_level:.4g} V")

    duration = second[0] - first[0]
    if duration <= 0:
        raise MeasureError(f"{edge} edge is faster than the time step")
    return abs(second_level - first_level) / duration * 1e-6


# loop

def loop_figures(frequency, out, inn):
    """Open-loop gain, phase margin and unity-gain frequency from A = -out/inn."""
    frequency = np.asarray(frequency, dtype=float)
    out = np.asarray(out, dtype=complex)
    inn = np.asarray(inn, dtype=complex)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and increasing")
    if np.any(inn == 0) or np.any(out == 0):
        raise MeasureError("zero response, loop gain is undefined")

    gain = -out / inn
    # a negative loop gain at the lowest frequency is positive feedback at dc
    # (an open-loop right-half-plane pole), which the margin at the
    # unity-gain frequency cannot show
    if not gain[0].real > 0:
        raise GateError(
            f"loop gain at {frequency[0]:g} Hz has a phase of "
            f"{np.degrees(np.angle(gain[0])):.1f} deg, so the dc loop gain is not positive"
        )
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))

    above = magnitude_db > 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if changes.size != 1:
        raise GateError(f"loop gain crosses 0 dB {changes.size} times, exactly one needed")
    index = changes[0]
    if not above[index]:
        raise GateError("loop gain rises through 0 dB")

    fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    log_frequency = np.log10(frequency[index]) + fraction * (
        np.log10(frequency[index + 1]) - np.log10(frequency[index])
    )
    phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
    margin = 180.0 + phase
    if not 0.0 < margin < 180.0:
        raise GateError(f"phase margin {margin:.1f} deg is outside 0 to 180 deg")
    return {"gain_db": magnitude_db[0], "pm_deg": margin, "ugf_hz": 10.0 ** log_frequency}


# start-up

def settle_time(time, error, ramp_end, band=BAND):
    """Seconds from ramp_end until |error| last leaves the band, at least 0.

    An output still outside the band at the end of the run gets the run's
    length past the ramp, a lower bound that fails any limit shorter than
    the run.
    """
    time = np.asarray(time, dtype=float)
    magnitude = np.abs(np.asarray(error, dtype=float))
    outside = magnitude >= band
    if outside[-1]:
        return max(0.0, time[-1] - ramp_end), False
    if not outside.any():
        return 0.0, True
    index = np.nonzero(outside)[0][-1]
    step = magnitude[index] - magnitude[index + 1]
    fraction = (magnitude[index] - band) / step if step > 0 else 0.0
    leaves = time[index] + fraction * (time[index + 1] - time[index])
    return max(0.0, leaves - ramp_end), True


def overshoot_mv(vout, vinp):
    """Largest excess of vout over vinp in mV, 0 when vout never exceeds vinp."""
    vout = np.asarray(vout, dtype=float)
    vinp = np.asarray(vinp, dtype=float)
    if vout.shape != vinp.shape or vout.size == 0:
        raise MeasureError(f"vout ({vout.size} points) and vinp ({vinp.size} points) do not pair up")
    return max(0.0, float(np.max(vout - vinp))) * 1e3


def _check_run_length(time, start, event):
    if time[-1] - start < AFTER_EDGE_MIN:
        raise MeasureError(
            f"run ends at {time[-1]:g} s, less than {AFTER_EDGE_MIN * 1e6:g} us "
            f"after {event} at {start:g} s"
        )


def startup_figures(time, vout, vinp, ib, bias_supply, tramp, temp_c):
    """Settle, overshoot and the reference's currents at the end of a start-up run.

    ib is the reference's output into the core and bias_supply the reference
    block's own supply current. The reference's three mirror branches each
    carry ib, so what the block draws beyond three times ib is the start-up
    sense branch, the enable inverters and the branches' mismatch.
    """
    figures = settle_figures(time, vout, vinp, tramp)
    reference = abs(float(ib[-1]))
    overhead = abs(float(bias_supply[-1])) - 3.0 * reference
    figures.update({"ib_ua": reference * 1e6, "overhead_ua": overhead * 1e6})

    # the current gates judge only a reference that has started
    if not figures["settled"]:
        return figures
    nominal = IREF_NOMINAL * (temp_c + 273.15) / 300.0
    if not 0.5 * nominal <= reference <= 2.0 * nominal:
        raise GateError(
            f"reference current {reference * 1e6:.4g} uA is outside "
            f"{0.5 * nominal * 1e6:.4g} to {2.0 * nominal * 1e6:.4g} uA"
        )
    if not overhead < SENSE_LIMIT:
        raise GateError(
            f"start-up sense and enable draw {overhead * 1e6:.4g} uA beyond the "
            f"reference's three branches, not below {SENSE_LIMIT * 1e6:g} uA"
        )
    return figures


def settle_figures(time, vout, vinp, tramp):
    """Settle and overshoot after a supply ramp. The whole drawn IP is judged
    on these alone, since its inner currents have no probe once it is
    extracted as one cell."""
    time = np.asarray(time, dtype=float)
    _check_run_length(time, tramp, "the ramp ends")
    error = np.asarray(vout, dtype=float) - np.asarray(vinp, dtype=float)
    settle, settled = settle_time(time, error, tramp)
    return {"settle_us": settle * 1e6, "settled": float(settled),
            "overshoot_mv": overshoot_mv(vout, vinp)}


# second enable

def enable_edges(time, signal, rising=True):
    """Times where signal rises (or falls) through half its largest value."""
    signal = np.asarray(signal, dtype=float)
    high = float(np.max(signal))
    if not high > 0:
        raise MeasureError("enable never goes high")
    return _crossings(np.asarray(time, dtype=float), signal, 0.5 * high, rising)


def reenable_figures(time, vout, vinp, ven):
    """Settle time in us after the second rising edge of ven.

    There is no value unless the output ends within the band.
    """
    time = np.asarray(time, dtype=float)
    edges = enable_edges(time, ven)
    if edges.size < 2:
        raise MeasureError(f"enable rises {edges.size} times, at least 2 needed")
    edge = edges[1]
    _check_run_length(time, edge, "the second enable")
    error = np.asarray(vout, dtype=float) - np.asarray(vinp, dtype=float)
    settle, settled = settle_time(time, error, edge)
    if not settled:
        raise GateError(
            f"output error {abs(error[-1]) * 1e3:.2f} mV at the end, not settled "
            f"after the second enable"
        )
    return {"settle_us": settle * 1e6}


# enable input and disabled output

def enable_levels(fraction, vpd, error, vdd):
    """Highest en level of the off range and lowest of the on range, as fractions of vdd.

    Off holds pd at or above PD_OFF of vdd, and on holds pd at or below PD_ON
    of vdd with out within the band of inp. The off range runs up from en at 0
    and the on range down from en at vdd, so each level is a point of the sweep
    that is known to be in its range.
    """
    fraction = np.asarray(fraction, dtype=float)
    vpd = np.asarray(vpd, dtype=float)
    error = np.asarray(error, dtype=float)
    if not vdd > 0:
        raise MeasureError(f"vdd {vdd:g} V is not positive")
    order = np.argsort(fraction, kind="stable")
    fraction, vpd, error = fraction[order], vpd[order], error[order]
    if np.any(np.diff(fraction) <= 0):
        raise MeasureError("en sweep repeats a point")
    if fraction[0] > 0.01 or fraction[-1] < 0.99:
        raise MeasureError(
            f"en sweep covers {fraction[0]:.3g} to {fraction[-1]:.3g} of vdd, 0 to 1 needed")

    off = vpd >= PD_OFF * vdd
    on = (vpd <= PD_ON * vdd) & (np.abs(error) < BAND)
    if not off[0]:
        raise GateError(f"pd is {vpd[0]:.4g} V with en at 0, so the amplifier is not off")
    if not on[-1]:
        raise GateError(
            f"pd is {vpd[-1]:.4g} V and out - inp {error[-1] * 1e3:.2f} mV with en at vdd, "
            f"so the amplifier is not on")
    first_not_off = np.nonzero(~off)[0][0]
    last_not_on = np.nonzero(~on)[0][-1]
    return float(fraction[first_not_off - 1]), float(fraction[last_not_on + 1])


def enable_figures(sweeps, vdd):
    """Worst en levels over the sweeps, each given as (fraction, vpd, error, isupply)."""
    if not sweeps:
        raise MeasureError("no en sweep")
    levels = [enable_levels(fraction, vpd, error, vdd) for fraction, vpd, error, _ in sweeps]
    peak = max(float(np.max(np.abs(np.asarray(isupply, dtype=float))))
               for *_, isupply in sweeps)
    return {
        "en_off_frac": min(off for off, _ in levels),
        "en_on_frac": max(on for _, on in levels),
        "en_peak_supply_ua": peak * 1e6,
    }


def leakage_figures(time, ileak, steps=LEAK_STEPS, window=LEAK_WINDOW):
    """Current into out at the end of each forced step, in nA, and the largest."""
    time = np.asarray(time, dtype=float)
    magnitude = np.abs(np.asarray(ileak, dtype=float))
    figures = {}
    for name, end in steps:
        late = window_average(time, magnitude, end - window, end)
        early = window_average(time, magnitude, end - 2 * window, end - window)
        if abs(late - early) > max(LEAK_DRIFT * late, LEAK_DRIFT_FLOOR):
            raise MeasureError(
                f"{name}: the current moves from {early * 1e9:.4g} to {late * 1e9:.4g} nA "
                f"over the step's last {2 * window * 1e6:g} us, so it has not settled")
        figures[name] = late * 1e9
    figures["leak_na"] = max(figures.values())
    return figures


def disable_time(time, isupply, ven, limit=DISABLED_LIMIT_UA * 1e-6):
    """Seconds from the last fall of ven until the supply current stays under limit.

    A current still over the limit at the end gives the run's length past the
    edge, a lower bound.
    """
    time = np.asarray(time, dtype=float)
    edges = enable_edges(time, ven, rising=False)
    if edges.size == 0:
        raise MeasureError("enable never falls")
    edge = edges[-1]
    after = time >= edge
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"run ends at the enable's fall ({edge:g} s)")
    settle, _ = settle_time(time[after], np.asarray(isupply, dtype=float)[after], edge, limit)
    return settle


# function and supply

def settled_error_mv(time, vout, vinp, instants=FUNCTION_SAMPLES):
    """Largest |vout - vinp| at the sample instants, in mV."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(vout, dtype=float) - np.asarray(vinp, dtype=float)
    return float(np.max(np.abs(sample_at(time, error, instants)))) * 1e3


def function_figures(time, vout, vinp, isupply, ven, instants=FUNCTION_SAMPLES,
                     window=FUNCTION_WINDOW):
    time = np.asarray(time, dtype=float)
    disabled = window_average(time, np.abs(np.asarray(isupply, dtype=float)), *window) * 1e6
    figures = {"disabled_ua": disabled, "disable_us": disable_time(time, isupply, ven) * 1e6}
    if not disabled < DISABLED_LIMIT_UA:
        raise GateError(
            f"disabled supply current {disabled:.4g} uA is not below {DISABLED_LIMIT_UA:g} uA",
            figures,
        )
    return {"error_mv": settled_error_mv(time, vout, vinp, instants), **figures}


def iq_figures(time, vout, vinp, isupply, window=IQ_WINDOW):
    time = np.asarray(time, dtype=float)
    error = abs(float(vout[-1]) - float(vinp[-1]))
    if not error < BAND:
        raise GateError(f"output error {error * 1e3:.2f} mV at the end, not settled")
    supply = window_average(time, np.abs(np.asarray(isupply, dtype=float)), *window)
    return {"supply_ua": supply * 1e6}


# benches

def environment(name):
    value = os.environ.get(name)
    if value is None or not value.strip():
        raise MeasureError(f"{name} is not set")
    return value


def bench_thd(table):
    time = time_scale(table)
    return thd_figures(time, vector(table, "vout"), vector(table, "vlin"))


def bench_slew(table):
    time = time_scale(table)
    rise, fall = slew_rates(time, vector(table, "vin"), vector(table, "vout"))
    return {"rise_v_per_us": rise, "fall_v_per_us": fall}


def check_split(split):
    """The loop is closed at dc, so out must sit at its input within the band,
    or the operating point that the sweep linearises is not the follower's."""
    if not np.isfinite(split):
        raise MeasureError("the operating point's split is not finite")
    if not abs(split) < BAND:
        raise GateError(f"out lies {split * 1e3:.1f} mV from its input at the operating "
                        f"point, outside the {BAND * 1e3:g} mV band")


def bench_loop(table, operating_point):
    split = vector(operating_point, "split")
    if split.size != 1:
        raise MeasureError("loop_op.dat must hold one split")
    check_split(split[0])
    frequency = vector(table, "frequency")
    return loop_figures(
        frequency, vector(table, "out", real=False), vector(table, "inn", real=False)
    )


def warn_unsettled(bench, figures):
    if not figures["settled"]:
        print(f"{bench}: output is outside the band at the end of the run, so settle_us "
              "is the run's length past the ramp", file=sys.stderr)
    return figures


def bench_startup(table):
    time = time_scale(table)
    tramp = spice_number(environment("SIGNOFF_TRAMP"))
    temp_c = spice_number(environment("SIGNOFF_TEMP"))
    figures = startup_figures(
        time, vector(table, "vout"), vector(table, "vinp"), vector(table, "ib"),
        vector(table, "bias_supply"), tramp, temp_c,
    )
    return warn_unsettled("startup", figures)


def bench_ip_startup(table):
    time = time_scale(table)
    tramp = spice_number(environment("SIGNOFF_TRAMP"))
    figures = settle_figures(time, vector(table, "vout"), vector(table, "vinp"), tramp)
    return warn_unsettled("ip_startup", figures)


def bench_reenable(table):
    time = time_scale(table)
    return reenable_figures(
        time, vector(table, "vout"), vector(table, "vinp"), vector(table, "ven")
    )


def bench_function(table):
    time = time_scale(table)
    return function_figures(
        time, vector(table, "vout"), vector(table, "vinp"), vector(table, "isupply"),
        vector(table, "ven"),
    )


def bench_pins(up, down, leak):
    vdd = spice_number(environment("SIGNOFF_VDD"))
    sweeps = []
    for table in (up, down):
        fraction = vector(table, "fraction")
        error = vector(table, "vout") - vector(table, "vinp")
        sweeps.append((fraction, vector(table, "vpd"), error, vector(table, "isupply")))
    figures = enable_figures(sweeps, vdd)
    figures.update(leakage_figures(time_scale(leak), vector(leak, "ileak")))
    return figures


def bench_iq(table):
    time = time_scale(table)
    return iq_figures(
        time, vector(table, "vout"), vector(table, "vinp"), vector(table, "isupply")
    )


BENCHES = {
    "thd": bench_thd,
    "slew": bench_slew,
    "loop": bench_loop,
    "startup": bench_startup,
    "ip_startup": bench_ip_startup,
    "reenable": bench_reenable,
    "function": bench_function,
    "iq": bench_iq,
    "pins": bench_pins,
}

# benches that write more than BENCH.dat
FILES = {"pins": ("pins_up", "pins_down", "pins_leak"), "loop": ("loop", "loop_op")}

# files of one operating point, a single row
OPERATING_POINTS = {"loop_op"}


def format_figure(value):
    return np.format_float_positional(
        float(value), precision=6, unique=False, fractional=False, trim="-"
    )


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m whisper_drive.measure",
        description="Measure figures from $SIGNOFF_DIR/BENCH.dat (pins: pins_up, pins_down "
                    "and pins_leak.dat).",
    )
    parser.add_argument("bench", choices=sorted(BENCHES))
    options = parser.parse_args(argv)

    try:
        run_folder = environment("SIGNOFF_DIR")
        names = FILES.get(options.bench, (options.bench,))
        tables = [read_wrdata(Path(run_folder) / f"{name}.dat",
                              1 if name in OPERATING_POINTS else MIN_ROWS) for name in names]
        figures = BENCHES[options.bench](*tables)
    except GateError as error:
        print_figures(error.figures)
        print(f"{options.bench}: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"{options.bench}: {error}", file=sys.stderr)
        return 2

    if not all(np.isfinite(value) for value in figures.values()):
        print(f"{options.bench}: a figure is not finite", file=sys.stderr)
        return 2
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
