import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import MultipleLocator

from whisper_drive.measure import MeasureError, loop_figures, read_wrdata, time_scale, vector
from whisper_drive.trim import CODES

CORNERS = ("tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_125c")
COLOURS = {"tt_3v3_27c": "tab:green", "ss_3v0_m40c": "tab:blue", "ff_3v6_125c": "tab:red"}

SIZE_INCHES = (6.4, 4.2)
DPI = 100
STYLE = {"font.size": 8, "axes.grid": True, "grid.alpha": 0.3}

LOOP_RANGE_HZ = (1e-2, 1e8)
STARTUP_WINDOW_S = 30e-6
TRAMP_S = 1e-6
LOAD_RANGE_A = 100e-6
THD_FREQUENCY_HZ = 1e3
THD_AMPLITUDE_V = 0.5
THD_HEADER = ["frequency_hz", "amplitude_v", "thd_dbc"]
THD_MIN_POINTS = 2

RUN = "signoff run signoff/whisper_drive.toml"
SOURCES = {
    "loop": f"extracted core and reference, {RUN}",
    "startup": f"extracted core and reference, {RUN}",
    "shift": f"extracted core and reference, model bench DC sweep, {RUN}",
    "thd": "model (whisper_drive.model), parameters from the model bench",
    "noise": f"extracted core and reference, from ngspice .noise in the model bench, {RUN}",
    "trim": f"trim bench sweep of every code, {RUN}",
}


# reading

def folder(runs, *parts):
    path = Path(runs).joinpath(*parts)
    if not path.is_dir():
        raise MeasureError(f"{path}: no such folder")
    return path


def covers(values, low, high, what, unit):
    # a sweep ending a hair inside its range is the simulator's rounding
    slack = 1e-6 * max(abs(low), abs(high))
    if values.min() > low + slack or values.max() < high - slack:
        raise MeasureError(
            f"{what} runs from {values.min():g} to {values.max():g} {unit}, "
            f"{low:g} to {high:g} {unit} needed"
        )


def read_loop(path):
    table = read_wrdata(path)
    frequency = vector(table, "frequency")
    out = vector(table, "out", real=False)
    inn = vector(table, "inn", real=False)
    figures = loop_figures(frequency, out, inn)
    covers(frequency, *LOOP_RANGE_HZ, f"{path}: frequency", "Hz")
    gain = -out / inn
    return {
        "frequency": frequency,
        "gain_db": 20 * np.log10(np.abs(gain)),
        "phase_deg": np.degrees(np.unwrap(np.angle(gain))),
        "ugf_hz": figures["ugf_hz"],
        "pm_deg": figures["pm_deg"],
    }


def read_startup(path):
    table = read_wrdata(path)
    time = time_scale(table)
    covers(time, 0.0, STARTUP_WINDOW_S, f"{path}: time", "s")
    shown = time <= STARTUP_WINDOW_S
    return {
        "time": time[shown],
        "out": vector(table, "vout")[shown],
        "inp": vector(table, "vinp")[shown],
    }


def read_load(path):
    table = read_wrdata(path)
    current = vector(table, "i-sweep")
    if np.any(np.diff(current) <= 0):
        raise MeasureError(f"{path}: i-sweep is not increasing")
    covers(current, -LOAD_RANGE_A, LOAD_RANGE_A, f"{path}: i-sweep", "A")
    shift = vector(table, "out") - vector(table, "inp")
    shown = np.abs(current) <= LOAD_RANGE_A * (1 + 1e-6)
    return {"current_ua": current[shown] * 1e6, "shift_mv": shift[shown] * 1e3}


def read_thd(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as stream:
        lines = [(number, row) for number, row in enumerate(csv.reader(stream), start=1) if row]
    if not lines or [field.strip() for field in lines[0][1]] != THD_HEADER:
        raise MeasureError(f"{path}: header is not {','.join(THD_HEADER)}")

    rows = []
    for number, row in lines[1:]:
        if len(row) != len(THD_HEADER):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(THD_HEADER)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {','.join(row)}") from None
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}:{number}: value is not finite")
        if values[0] <= 0 or values[1] <= 0:
            raise MeasureError(f"{path}:{number}: frequency and amplitude must be positive")
        rows.append(values)
    data = np.unique(np.array(rows, dtype=float).reshape(-1, 3), axis=0)

    # the 1 kHz, 0.5 V row belongs to both sweeps, and may be written once for each
    at_frequency = data[np.isclose(data[:, 0], THD_FREQUENCY_HZ, rtol=1e-6)]
    at_amplitude = data[np.isclose(data[:, 1], THD_AMPLITUDE_V, rtol=1e-6)]
    sweeps = {}
    for name, subset, axis in (("amplitude", at_frequency, 1), ("frequency", at_amplitude, 0)):
        order = np.argsort(subset[:, axis])
        x = subset[order, axis]
        if x.size < THD_MIN_POINTS:
            raise MeasureError(f"{path}: {x.size} rows in the {name} sweep, "
                               f"at least {THD_MIN_POINTS} needed")
        if np.any(np.diff(x) <= 0):
            raise MeasureError(f"{path}: two THD values for one {name} in the {name} sweep")
        sweeps[name] = (x, subset[order, 2])
    return sweeps


def read_noise(path):
    table = read_wrdata(path)
    frequency = vector(table, "frequency")
    density = vector(table, "inoise_spectrum")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency must be positive and increasing")
    if np.any(density <= 0):
        raise MeasureError(f"{path}: noise density is not positive")
    return {"frequency": frequency, "density_nv": density * 1e9}


def read_trim(path):
    table = read_wrdata(path)
    codes = vector(table, "code")
    if codes.shape != CODES.shape or np.any(np.abs(codes - CODES) > 1e-6):
        raise MeasureError(f"{path}: the sweep holds codes {codes.min():g} to {codes.max():g} "
                           f"in {codes.size} points, not -32 to 31 in order")
    return {"code": CODES, "offset_mv": vector(table, "offset")}


def read_runs(runs):
    folder(runs)
    data = {name: {} for name in ("loop", "startup", "shift", "thd", "noise", "trim")}
    for corner in CORNERS:
        loop = folder(runs, "loop", f"{corner}_cload_10p")
        startup = folder(runs, "startup", f"{corner}_tramp_1u")
        model = folder(runs, "model", corner)
        trim = folder(runs, "trim", corner)
        data["loop"][corner] = read_loop(loop / "loop.dat")
        data["startup"][corner] = read_startup(startup / "startup.dat")
        data["shift"][corner] = read_load(model / "load.dat")
        data["thd"][corner] = read_thd(model / "thd_sweep.csv")
        data["noise"][corner] = read_noise(model / "noise.dat")
        data["trim"][corner] = read_trim(trim / "sweep.dat")
    return data


# plotting

def figure(rows=1, columns=1):
    fig, axes = plt.subplots(rows, columns, figsize=SIZE_INCHES, dpi=DPI,
                             sharex=rows > 1, squeeze=False)
    return fig, axes.ravel()


def finish(fig, name, outdir, source):
    fig.text(0.01, 0.01, f"Source: {source}", fontsize=6.5, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = Path(outdir) / f"{name}.png"
    fig.savefig(path, dpi=DPI, metadata={"Comment": "generated by whisper_drive/plots.py"})
    plt.close(fig)
    return path


def plot_loop(curves, outdir):
    fig, (gain_axes, phase_axes) = figure(2)
    for corner, curve in curves.items():
        colour = COLOURS[corner]
        label = (f"{corner}, unity gain at {curve['ugf_hz'] / 1e3:.0f} kHz, "
                 f"PM {curve['pm_deg']:.1f} deg")
        gain_axes.semilogx(curve["frequency"], curve["gain_db"], color=colour, label=label)
        gain_axes.plot(curve["ugf_hz"], 0.0, "o", color=colour, markersize=4)
        phase_axes.semilogx(curve["frequency"], curve["phase_deg"], color=colour)
        phase_axes.axvline(curve["ugf_hz"], color=colour, linestyle=":", linewidth=0.8)
    gain_axes.axhline(0.0, color="0.5", linewidth=0.6)
    gain_axes.set_ylabel("gain (dB)")
    gain_axes.set_title("Open-loop gain and phase, 10 pF load")
    gain_axes.legend(loc="lower left", fontsize=7)
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.yaxis.set_major_locator(MultipleLocator(90))
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_xlim(*LOOP_RANGE_HZ)
    return finish(fig, "loop", outdir, SOURCES["loop"])


def plot_startup(curves, outdir):
    fig, (axes,) = figure()
    for corner, curve in curves.items():
        colour = COLOURS[corner]
        axes.plot(curve["time"] * 1e6, curve["out"], color=colour, label=f"{corner} out")
        axes.plot(curve["time"] * 1e6, curve["inp"], color=colour, linestyle="--",
                  linewidth=0.8, label=f"{corner} inp")
    axes.axvline(TRAMP_S * 1e6, color="0.5", linestyle=":", linewidth=0.8)
    axes.set_xlim(0, STARTUP_WINDOW_S * 1e6)
    axes.set_xlabel("time after the supply ramp starts (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Start-up after a 1 us supply ramp, enable tied high")
    axes.legend(loc="lower right", fontsize=7, ncol=3)
    return finish(fig, "startup", outdir, SOURCES["startup"])


def plot_shift(curves, outdir):
    fig, (axes,) = figure()
    for corner, curve in curves.items():
        axes.plot(curve["current_ua"], curve["shift_mv"], color=COLOURS[corner], label=corner)
    axes.set_xlim(-LOAD_RANGE_A * 1e6, LOAD_RANGE_A * 1e6)
    axes.set_xlabel("output current, sourced when positive (uA)")
    axes.set_ylabel("output shift, out - inp (mV)")
    axes.set_title("Output shift against load current, unity gain at 1.2 V")
    axes.legend(fontsize=7)
    return finish(fig, "shift", outdir, SOURCES["shift"])


def plot_thd(sweeps, outdir):
    fig, (amplitude_axes, frequency_axes) = figure(1, 2)
    for corner, sweep in sweeps.items():
        colour = COLOURS[corner]
        amplitude_axes.plot(*sweep["amplitude"], "o-", color=colour, markersize=3, label=corner)
        frequency_axes.semilogx(*sweep["frequency"], "o-", color=colour, markersize=3,
                                label=corner)
    amplitude_axes.set_xlabel("output amplitude (V peak)")
    amplitude_axes.set_ylabel("THD (dBc)")
    amplitude_axes.set_title(f"at {THD_FREQUENCY_HZ / 1e3:g} kHz")
    frequency_axes.set_xlabel("frequency (Hz)")
    frequency_axes.set_title(f"at {THD_AMPLITUDE_V:g} V amplitude")
    frequency_axes.legend(fontsize=7)
    fig.suptitle("THD of the model, 20 kOhm to 1.2 V and 10 pF", fontsize=9)
    return finish(fig, "thd", outdir, SOURCES["thd"])


def plot_noise(curves, outdir):
    fig, (axes,) = figure()
    for corner, curve in curves.items():
        axes.loglog(curve["frequency"], curve["density_nv"], color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/sqrt(Hz))")
    axes.set_title("Input-referred noise, from ngspice .noise")
    axes.legend(fontsize=7)
    return finish(fig, "noise", outdir, SOURCES["noise"])


def plot_trim(curves, outdir):
    fig, (axes,) = figure()
    for corner, curve in curves.items():
        axes.plot(curve["code"], curve["offset_mv"], "o-", color=COLOURS[corner], markersize=2,
                  linewidth=0.8, label=corner)
    axes.axhline(0.0, color="0.5", linewidth=0.6)
    axes.set_xlim(CODES[0] - 1, CODES[-1] + 1)
    axes.xaxis.set_major_locator(MultipleLocator(8))
    axes.set_xlabel("trim code, trim[5:0] in two's complement")
    axes.set_ylabel("offset, out - inp (mV)")
    axes.set_title("Offset against trim code, unity gain at 1.2 V")
    axes.legend(fontsize=7)
    return finish(fig, "trim", outdir, SOURCES["trim"])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m whisper_drive.plots",
        description="Draw the datasheet's plots from a finished sign-off run.",
    )
    parser.add_argument("runs", help="spec folder of the run (build/signoff/whisper_drive/spec)")
    parser.add_argument("outdir", help="folder for the PNG files")
    options = parser.parse_args(argv)

    # every input is read before the first file is written, so a bad run
    # leaves the previous plots in place
    try:
        if not Path(options.outdir).is_dir():
            raise MeasureError(f"{options.outdir}: no such folder")
        data = read_runs(options.runs)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    plots = ((plot_loop, "loop"), (plot_startup, "startup"), (plot_shift, "shift"),
             (plot_thd, "thd"), (plot_noise, "noise"), (plot_trim, "trim"))
    with plt.rc_context(STYLE):
        for plot, name in plots:
            print(plot(data[name], options.outdir))
    return 0


if __name__ == "__main__":
    sys.exit(main())
