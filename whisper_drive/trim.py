import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from whisper_drive.measure import MeasureError, environment

ROOT = Path(__file__).resolve().parent.parent
CODES = np.arange(-32, 32)
REST = 1.2
SEARCH_SPAN = 16
WINDOW = 5
COLD = -40
HOT = 125
# single-threaded ngspice sessions that share the nominal run's sweep
SWEEP_PROCESSES = 4

POINT = re.compile(r"^point (sweep|zero|up|down|window|cold|hot) (\S+) (\S+) (\S+) (\S+)$")


def bits(code):
    """trim0 to trim5 of a two's-complement code."""
    if not -32 <= code <= 31 or code != int(code):
        raise MeasureError(f"code {code} is not a 6-bit two's-complement code")
    return [(int(code) + 64) >> bit & 1 for bit in range(6)]


def bit_sources():
    """B sources that set trim0 to trim5 from the voltage of node code."""
    lines = []
    for bit in range(6):
        low, high = 2 ** bit, 2 ** (bit + 1)
        level = "(v(code)+64.5)"
        lines.append(f"btrim{bit} trim{bit} 0 v={{vdd}}*(floor({level}/{low})-2*floor({level}/{high}))")
    return lines


# deck

# ngspice's first Newton iteration from zero fails on this circuit and costs
# more than the gmin stepping that follows, so the fallback starts with gmin
# stepping (optran's first argument 0), which halves the time of every
# operating point
FALLBACK = "optran 0 1 1 100n 300u 0"


def operating_point(phase, code_text, step_text="0"):
    return [
        "op",
        "let off = 1000*(v(out) - v(inp))",
        "let supply = -1e6*i(vsupply)",
        f'echo "point {phase} {code_text} {step_text} $&off $&supply"',
    ]


def indented(lines):
    return ["  " + line for line in lines]


def follower(plant=0.0):
    """The buffer with its trim word from node code and a source of `plant`
    volts in series with inp, which stands in for an input offset."""
    return [
        "vsupply vdd 0 {vdd}",
        f"vsource source 0 {REST}",
        "rsource source ext 1k",
        f"vplant inp ext dc {plant:g}",
        "vcode code 0 0",
        *bit_sources(),
        "xdut vdd 0 vdd inp out out trim0 trim1 trim2 trim3 trim4 trim5 whisper_drive",
        f".nodeset v(xdut.ib)=0.7 v(out)={REST}",
    ]


def circuit(title, header, netlist):
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'ip' / 'whisper_drive.spice'}",
        *follower(),
        ".control",
        "set num_threads=1",
        FALLBACK,
    ]


def sweep_deck(header, netlist, codes):
    """One operating point a code, since a dc sweep of the code falls back to
    gmin stepping at every point and costs more."""
    lines = circuit("whisper_drive offset trim sweep", header, netlist)
    lines += [f"foreach code {' '.join(str(code) for code in codes)}",
              "  alter vcode dc = $code",
              *indented(operating_point("sweep", "$code")), "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ends_deck(header, netlist, code):
    """One code at both ends of the temperature range."""
    lines = circuit("whisper_drive offset trim over temperature", header, netlist)
    lines.append(f"alter vcode dc = {code}")
    for phase, temperature in (("cold", COLD), ("hot", HOT)):
        lines += [f"set temp = {temperature}", *operating_point(phase, str(code))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def search_deck(header, netlist):
    """The search of a mismatch sample, in one session so that the sample
    keeps its mismatch: the slope from codes 16 and -16, a window of codes
    about the estimate, and the window at both ends of the temperature range."""
    lines = circuit("whisper_drive offset trim search", header, netlist)
    for phase, code, name in (("zero", 0, "off0"), ("up", SEARCH_SPAN, "offup"),
                              ("down", -SEARCH_SPAN, "offdown")):
        lines += [f"alter vcode dc = {code}", *operating_point(phase, str(code)),
                  f'set {name} = "$&off"']
    lines += [
        f"let slope = ($offup - $offdown)/{2 * SEARCH_SPAN}",
        f"let first = floor((0 - $off0)/slope + 0.5) - {WINDOW // 2}",
        "if first < -32",
        "  let first = -32",
        "end",
        f"if first > {32 - WINDOW}",
        f"  let first = {32 - WINDOW}",
        "end",
        'set first = "$&first"',
    ]
    offsets = " ".join(str(k) for k in range(WINDOW))
    for phase, temperature in (("window", None), ("cold", COLD), ("hot", HOT)):
        if temperature is not None:
            lines.append(f"set temp = {temperature}")
        lines += [
            f"foreach k {offsets}",
            "  let code = $first + $k",
            "  alter vcode dc = $&code",
            *indented(operating_point(phase, "$first", "$k")),
            "end",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def start(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as notes:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=notes)


def finish(folder, name, process):
    """The printed output of a finished deck. ngspice's notes go to stderr and
    could split a printed line, so they are kept in a file of their own."""
    status = process.wait()
    output = (folder / f"{name}.log").read_text(errors="replace")
    messages = output + (folder / f"{name}.err").read_text(errors="replace")
    if status != 0:
        raise MeasureError(f"{name}: ngspice stopped with status {status}, see {name}.log")
    for marker in ("Error", "error:", "Simulation interrupted", "Timestep too small"):
        if marker in messages:
            raise MeasureError(f"{name}.log: {marker!r} in the ngspice output")
    return output


def run(folder, decks):
    """Run named decks side by side, each a single-threaded ngspice, and join
    their printed output in the order given."""
    processes = [(name, start(folder, name, text)) for name, text in decks]
    outputs = []
    try:
        for name, process in processes:
            outputs.append(finish(folder, name, process))
    finally:
        for _, process in processes:
            if process.poll() is None:
                process.kill()
    return "\n".join(outputs)


# figures

def read_points(output):
    """The printed points: {phase: {code: offset_mv}}, and the sweep's supply
    current under "supply"."""
    points = {}
    for line in output.splitlines():
        match = POINT.match(line.strip())
        if not match:
            if line.strip().startswith("point"):
                raise MeasureError(f"unparsed point line: {line.strip()!r}")
            continue
        phase, first, step, offset, supply = match.groups()
        try:
            code = int(round(float(first))) + int(step)
            values = (float(offset), float(supply))
        except ValueError:
            raise MeasureError(f"unparsed point line: {line.strip()!r}") from None
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"point {phase} {code}: a value is not finite")
        if code in points.get(phase, {}):
            raise MeasureError(f"point {phase} {code} printed twice")
        points.setdefault(phase, {})[code] = values
    return {phase: {code: offset for code, (offset, _) in values.items()}
            for phase, values in points.items()} | {
        "supply": {code: supply for code, (_, supply) in points.get("sweep", {}).items()}}


def check_search(points):
    for phase in ("zero", "up", "down"):
        if len(points.get(phase, {})) != 1:
            raise MeasureError(f"the search printed no single {phase} point")
    window = points.get("window", {})
    if len(window) != WINDOW:
        raise MeasureError(f"the search printed {len(window)} window points, {WINDOW} expected")
    for phase in ("cold", "hot"):
        if set(points.get(phase, {})) != set(window):
            raise MeasureError(f"the {phase} points are not the window's codes")


def best_code(window):
    """The window's code of least |offset|, refused where the least lies on an
    edge of the window that is not an end of the code range."""
    codes = sorted(window)
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError(f"window codes {codes} are not consecutive")
    magnitudes = [abs(window[code]) for code in codes]
    index = int(np.argmin(magnitudes))
    code = codes[index]
    if (index == 0 and code != CODES[0]) or (index == len(codes) - 1 and code != CODES[-1]):
        raise MeasureError(f"least offset at code {code}, on the edge of the window {codes}")
    return code


def worst_magnitude(*values):
    if not values:
        raise MeasureError("no value to take the worst of")
    return max(abs(value) for value in values)


def residual_figures(offset0, code, residual, cold, hot):
    return {
        "offset0_mv": offset0,
        "code": code,
        "residual_mv": abs(residual),
        "residual_cold_mv": abs(cold),
        "residual_hot_mv": abs(hot),
        "residual_temperature_mv": worst_magnitude(cold, hot),
    }


def search_figures(points):
    check_search(points)
    window = points["window"]
    code = best_code(window)
    return residual_figures(points["zero"][0], code, window[code], points["cold"][code],
                            points["hot"][code])


def sweep_figures(codes, offset, supply):
    """Steps between adjacent codes, signed along the code, the smaller of the
    two ranges from code 0, and the supply at both ends of the code range."""
    codes = np.rint(np.asarray(codes, dtype=float)).astype(int)
    offset = np.asarray(offset, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if len(codes) != len(CODES) or not np.array_equal(codes, CODES):
        raise MeasureError(f"the sweep holds codes {codes.min()} to {codes.max()} in "
                           f"{len(codes)} points, not -32 to 31 in order")
    if offset.shape != codes.shape or supply.shape != codes.shape:
        raise MeasureError("the sweep's vectors differ in length")
    zero = int(np.flatnonzero(codes == 0)[0])
    return {
        "steps_mv": np.diff(offset),
        "range_mv": min(offset[-1] - offset[zero], offset[zero] - offset[0]),
        "supply_ua": (abs(supply[-1]), abs(supply[0])),
        "supply0_ua": abs(supply[zero]),
        "best_code": int(codes[np.argmin(np.abs(offset))]),
        "best_mv": float(np.min(np.abs(offset))),
    }


def write_sweep(path, codes, offset, supply):
    """Offset (mV) and supply current (uA) against code, for the datasheet's plot."""
    rows = ["code offset supply"]
    rows += [f"{code} {value:.9g} {current:.9g}" for code, value, current in zip(codes, offset, supply)]
    Path(path).write_text("\n".join(rows) + "\n")


def sweep_chunks(count=SWEEP_PROCESSES):
    return [list(CODES[index::count]) for index in range(count)]


def bench(folder):
    folder = Path(folder)
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    # a mismatch sample searches in one session, since a sample keeps its
    # mismatch only within it
    if os.environ.get("SIGNOFF_SEED", "").strip():
        points = read_points(run(folder, [("search", search_deck(header, netlist))]))
        results = search_figures(points)
        print("\n".join(f"{name} = {value:.6g}" for name, value in results.items()))
        return

    # the nominal run sweeps every code, in several sessions at once, and
    # takes the sweep's best code to both ends of the temperature range
    decks = [(f"sweep{index}", sweep_deck(header, netlist, codes))
             for index, codes in enumerate(sweep_chunks())]
    points = read_points(run(folder, decks))
    sweep_points = points.get("sweep", {})
    codes = sorted(sweep_points)
    offset = [sweep_points[code] for code in codes]
    supply = [points["supply"][code] for code in codes]
    figures = sweep_figures(codes, offset, supply)
    write_sweep(folder / "sweep.dat", codes, offset, supply)

    code = figures["best_code"]
    ends = read_points(run(folder, [("ends", ends_deck(header, netlist, code))]))
    for phase in ("cold", "hot"):
        if set(ends.get(phase, {})) != {code}:
            raise MeasureError(f"the run over temperature printed no {phase} point of code {code}")
    results = residual_figures(sweep_points[0], code, sweep_points[code], ends["cold"][code],
                               ends["hot"][code])

    lines = [f"step_mv = {step:.6g}" for step in figures["steps_mv"]]
    lines += [f"step_min_mv = {np.min(figures['steps_mv']):.6g}",
              f"step_max_mv = {np.max(figures['steps_mv']):.6g}",
              f"range_mv = {figures['range_mv']:.6g}"]
    lines += [f"supply_ua = {value:.6g}" for value in figures["supply_ua"]]
    lines += [f"supply0_ua = {figures['supply0_ua']:.6g}",
              f"extra_supply_ua = {max(figures['supply_ua']) - figures['supply0_ua']:.6g}"]
    lines += [f"{name} = {value:.6g}" for name, value in results.items()]
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m whisper_drive.trim",
        description="The trim bench: at $SIGNOFF_CORNER, find the code of least offset and "
                    "take it to -40 and 125 C. A mismatch sample searches a window of codes; "
                    "the nominal run sweeps every code for the steps, the range and the "
                    "supply current.",
    )
    parser.parse_args(argv)
    try:
        bench(environment("SIGNOFF_DIR"))
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
