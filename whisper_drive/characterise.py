import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from whisper_drive import model, trim
from whisper_drive.measure import (
    MeasureError, check_split, environment, read_wrdata, thd_dbc, time_scale, vector,
)

ROOT = Path(__file__).resolve().parent.parent
IP = ROOT / "ip"
SCHEMATIC = ["wd_bias", "wd_fc", "wd_ab", "wd_out", "wd_comp", "wd_core", "wd_trim", "whisper_drive"]

# conditions of the thd bench
REST = 1.2
AMPLITUDE = 0.5
FREQUENCY = 1e3
LOAD_RESISTANCE = 20e3
LOAD_CAPACITANCE = 10e-12

# the drive row's current, which the output stage is shown to reach
DRIVE_CURRENT = 100e-6
# the follower's gain error that the gain row's 80 dB allows
RANGE_LIMIT = 1e-4
DRIVE_BAND = 20e-3
DRIVE_SWEEP = 10e-3
NOISE_BAND = (0.1, 100e3)
NOISE_SPOT = 1e3

SWEEP_AMPLITUDES = [0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]
SWEEP_FREQUENCIES = [100, 200, 500, 1e3, 2e3, 5e3, 10e3, 20e3]

# matched sides that set the offset: (group, kind, devices of one side,
# source resistor or none)
MATCHED = [
    ("input pair", "pmos", ["xm1a", "xm1b", "xm1c", "xm1d"], None),
    ("fold sinks", "nmos", ["xmn3a", "xmn3b"], None),
    ("top mirror", "pmos", ["xmp3a", "xmp3b"], "sm3"),
]
FC = "xdut.xcore.xfc"

# offset trim, measured on a copy at code 31 (unit current), at codes 16 and
# -16 (step) and with 3 mV planted at inp (search and residuals)
TRIM_TEMPERATURES = (("cold", -40), ("room", 27), ("hot", 125))
TRIM_SEARCH = "room"
TRIM_UNIT_CODE = 31
TRIM_SPAN = 16
TRIM_WINDOW = 5
TRIM_PLANT = 3e-3
TIGHT = ".options reltol=1e-6 vntol=1e-9 abstol=1e-14"

NAMED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class CharacteriseError(Exception):
    pass


def device_sizes(block):
    """w, l in um of each sg13_hv device line of one schematic block."""
    sizes = {}
    for line in (IP / f"{block}.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        if not fields[5].startswith("sg13_hv_"):
            continue
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        sizes[fields[0].lower()] = (
            float(values["w"].rstrip("u")), float(values["l"].rstrip("u")), fields[5]
        )
    return sizes


def probe(device, kind):
    return f"@n.{FC}.{device}.nsg13_hv_{kind}"


# decks

def top_lines(header, netlist):
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {IP / 'whisper_drive.spice'}",
    ]


def follower(load):
    lines = [
        "vsupply supply 0 {vdd}",
        "rsupply supply vdd 1",
        f"vsource source 0 {REST}",
        "rsource source inp 1k",
        "xdut vdd 0 vdd inp out out 0 0 0 0 0 0 whisper_drive",
    ]
    return lines + load + [".nodeset v(xdut.ib)=0.7"]


def deck_operating_point(header):
    """Schematic operating point of the matched devices, the tail and the
    output devices, and the Miller capacitors alone at 1 kHz."""
    lines = ["whisper_drive model operating point", f".include {header}"]
    lines += [f".include {IP / (block + '.spice')}" for block in SCHEMATIC]
    lines += follower([])
    lines += [
        "* miller capacitors alone, both plates held but out",
        "xcomp comp_a comp_b comp_out 0 wd_comp",
        "vcomp_a comp_a 0 0",
        "vcomp_b comp_b 0 0",
        "vcomp_out comp_out 0 dc 0 ac 1",
        ".options reltol=1e-6 vntol=1e-9 abstol=1e-14",
        ".control",
        "op",
    ]
    echoes = []
    for group, kind, side, resistor in MATCHED:
        for device in side:
            for quantity in ("gm", "ids"):
                echoes.append((f"{device}_{quantity}", f"{probe(device, kind)}[{quantity}]"))
        if resistor:
            echoes.append((f"{resistor}_v", f"v(vdd) - v({FC}.{resistor})"))
    echoes.append(("tail_ids", f"{probe('xmpt', 'pmos')}[ids]"))
    # the pmos output device is ten instances, one a drawn unit
    units = [f"@n.xdut.xcore.xout.xmpout{unit}.nsg13_hv_pmos[ids]" for unit in range(1, 11)]
    echoes.append(("outp_ids", " + ".join(units)))
    for name, expression in echoes:
        lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    lines += [
        "ac lin 1 1k 1k",
        "let comp_c = abs(i(vcomp_out)) / (2 * pi * 1k)",
        'echo "comp_c = $&comp_c"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", [name for name, _ in echoes] + ["comp_c"]


def deck_transfer(header, netlist, vdd):
    lines = ["whisper_drive model output-stage transfer"] + top_lines(header, netlist)
    lines += follower(["iload out 0 dc 0"])
    lines += [
        ".options reltol=1e-6 vntol=1e-9 abstol=1e-14",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let supply = -i(vsupply)",
        "let offset = v(out) - v(inp)",
        'echo "supply = $&supply"',
        'echo "offset = $&offset"',
        "* current that the output sources, at the rest level",
        "dc iload -100u 100u 1u",
        "wrdata load.dat v(inp) v(out) v(xdut.xcore.a) v(xdut.xcore.b)",
        "* drive until the output leaves a 20 mV band, both ways",
        f"dc iload 0 {DRIVE_SWEEP:g} 20u",
        "wrdata source.dat v(inp) v(out)",
        f"dc iload 0 {-DRIVE_SWEEP:g} -20u",
        "wrdata sink.dat v(inp) v(out)",
        "* output level with no load, rail to rail",
        f"dc vsource 0 {vdd:.3f} 10m",
        "wrdata level.dat v(inp) v(out) v(xdut.xcore.a) v(xdut.xcore.b)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["supply", "offset"]


def deck_loop(header, netlist):
    lines = ["whisper_drive model loop gain with the thd load"] + top_lines(header, netlist)
    lines += [
        "vsupply supply 0 {vdd}",
        "rsupply supply vdd 1",
        f"vsource source 0 {REST}",
        "rsource source inp 1k",
        "xdut vdd 0 vdd inp inn out 0 0 0 0 0 0 whisper_drive",
        "cload out 0 10p",
        "rload out mid 20k",
        f"vmid mid 0 {REST}",
        "* loop broken at the gate inn by a series source, as in the loop bench",
        "vinject inn out dc 0 ac 1",
        f".nodeset v(xdut.ib)=0.7 v(out)={REST}",
        "* as in the loop bench, the extracted rppd bodies need a low pivot threshold",
        ".options pivtol=1e-20",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "optran 1 1 1 100n 300u 0",
        "op",
        "let split = v(out) - v(inp)",
        'echo "split = $&split"',
        "ac dec 40 10m 100meg",
        "wrdata loop.dat v(out) v(inn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["split"]


def deck_noise(header, netlist):
    lines = ["whisper_drive model input-referred noise"] + top_lines(header, netlist)
    lines += [
        "vsupply supply 0 {vdd}",
        "rsupply supply vdd 1",
        f"vsource source 0 dc {REST} ac 1",
        "* the source resistor is kept out of the noise, so the figure is the amplifier's",
        "rsource source inp 1k noisy=0",
        "xdut vdd 0 vdd inp out out 0 0 0 0 0 0 whisper_drive",
        "cload out 0 10p",
        ".nodeset v(xdut.ib)=0.7",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "noise v(out) vsource dec 20 0.1 100k",
        "setplot noise1",
        "wrdata noise.dat inoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", []


def deck_thd(header, netlist):
    """The thd bench's own deck, on the same netlist."""
    text = (ROOT / "benches" / "thd.sp").read_text()
    include = ".include ../ip/whisper_drive.spice"
    if text.count(include) != 1:
        raise CharacteriseError(f"benches/thd.sp does not hold one line {include!r}")
    return text.replace(include, "\n".join(top_lines(header, netlist))), []


# decks of the offset trim

def echo(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


def deck_trim_gm(header):
    """gm1 at the three temperatures, on the schematic for its device probes."""
    lines = ["whisper_drive model trim gm1", f".include {header}"]
    lines += [f".include {IP / (block + '.spice')}" for block in SCHEMATIC]
    lines += follower([]) + [TIGHT, ".control"]
    pair = " + ".join(f"{probe(device, 'pmos')}[gm]" for device in MATCHED[0][2])
    expected = []
    for name, temperature in TRIM_TEMPERATURES:
        lines += [f"set temp = {temperature}", "op"] + echo(f"pair_gm_{name}", pair)
        expected.append(f"pair_gm_{name}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", expected


def deck_trim_step(header, netlist):
    """Unit current of a second trim and the IP's step at three temperatures,
    then the offset at code 0 with the plant in."""
    lines = ["whisper_drive model trim step"] + top_lines(header, netlist)
    lines += trim.follower(0)
    word = ["vdd" if bit else "0" for bit in trim.bits(TRIM_UNIT_CODE)]
    lines += [
        "* second trim at code 31 on the IP's bias lines, whose ib is a gate only.",
        "* its fl and fr are held at the IP's fold nodes, at every temperature",
        f"xunit vdd 0 xdut.ib xdut.pd xdut.pdb {' '.join(word)} unit_fl unit_fr wd_trim",
        "eheld_fl held_fl 0 xdut.fl 0 1",
        "vunit_fl unit_fl held_fl 0",
        "eheld_fr held_fr 0 xdut.fr 0 1",
        "vunit_fr held_fr unit_fr 0",
        TIGHT,
        ".control",
        trim.FALLBACK,
    ]
    expected = []
    for name, temperature in TRIM_TEMPERATURES:
        points = [("unit_fl", "i(vunit_fl)"), ("unit_fr", "i(vunit_fr)")]
        lines += [f"set temp = {temperature}", "alter vcode dc = 0", "op"]
        for point, expression in points:
            lines += echo(f"{point}_{name}", expression)
            expected.append(f"{point}_{name}")
        for point, code in (("offset_up", TRIM_SPAN), ("offset_down", -TRIM_SPAN)):
            lines += [f"alter vcode dc = {code}", "op"]
            lines += echo(f"{point}_{name}", "v(out) - v(ext)")
            expected.append(f"{point}_{name}")
    lines += [f"set temp = {dict(TRIM_TEMPERATURES)[TRIM_SEARCH]}",
              f"alter vplant dc = {TRIM_PLANT:g}", "alter vcode dc = 0", "op"]
    lines += echo("planted_offset", "v(out) - v(ext)") + [".endc", ".end"]
    return "\n".join(lines) + "\n", expected + ["planted_offset"]


def deck_trim_window(header, netlist, codes):
    """The planted offset at each code of a window, at the search's temperature."""
    lines = ["whisper_drive model trim window"] + top_lines(header, netlist)
    lines += trim.follower(TRIM_PLANT) + [TIGHT, ".control", trim.FALLBACK,
                                          f"set temp = {dict(TRIM_TEMPERATURES)[TRIM_SEARCH]}"]
    for index, code in enumerate(codes):
        lines += [f"alter vcode dc = {code}", "op"] + echo(f"window{index}", "v(out) - v(ext)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [f"window{index}" for index in range(len(codes))]


def deck_trim_ends(header, netlist, code):
    """The planted offset left by one code at both ends of the temperature range."""
    lines = ["whisper_drive model trim residual over temperature"] + top_lines(header, netlist)
    lines += trim.follower(TRIM_PLANT) + [TIGHT, ".control", trim.FALLBACK,
                                          f"alter vcode dc = {code}"]
    expected = []
    for name, temperature in TRIM_TEMPERATURES:
        if name != TRIM_SEARCH:
            lines += [f"set temp = {temperature}", "op"]
            lines += echo(f"residual_{name}", "v(out) - v(ext)")
            expected.append(f"residual_{name}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", expected


# runs

def run_deck(folder, name, text, expected):
    (folder / f"{name}.sp").write_text(text)
    # ngspice's notes go to stderr and could split a printed line, so they
    # are kept in a file of their own
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as notes:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=notes)
    output = (folder / f"{name}.log").read_text(errors="replace")
    messages = output + (folder / f"{name}.err").read_text(errors="replace")
    if result.returncode != 0:
        raise CharacteriseError(f"{name}: ngspice exited with {result.returncode}")
    # gmin and source stepping may warn of a singular matrix on the way to
    # an operating point, so only a stopped analysis counts
    for marker in ("Error", "error:", "Simulation interrupted", "aborted",
                   "Timestep too small", "timestep too small"):
        if marker in messages:
            raise CharacteriseError(f"{name}: ngspice log holds {marker!r}, see {name}.log")
    return parse_values(output, expected, name)


def parse_values(text, expected, name):
    values = {}
    for line in text.splitlines():
        match = NAMED.match(line)
        if match and match.group(1) in expected:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CharacteriseError(f"{name}: {line.strip()!r} is not a number")
    missing = [key for key in expected if key not in values]
    if missing:
        raise CharacteriseError(f"{name}: no value printed for {', '.join(missing)}")
    for key, value in values.items():
        if not np.isfinite(value):
            raise CharacteriseError(f"{name}: {key} is not finite")
    return values


def simulate(folder, header, netlist, vdd):
    """Run every deck in `folder` and keep what the model reads."""
    text, expected = deck_operating_point(header)
    parameters = {"op": run_deck(folder, "op", text, expected)}
    text, expected = deck_transfer(header, netlist, vdd)
    parameters["transfer"] = run_deck(folder, "transfer", text, expected)
    text, expected = deck_loop(header, netlist)
    split = run_deck(folder, "loop", text, expected)["split"]
    try:
        check_split(split)
    except MeasureError as error:
        raise CharacteriseError(f"loop: {error}")
    for name, builder in (("noise", deck_noise), ("thd", deck_thd)):
        text, expected = builder(header, netlist)
        run_deck(folder, name, text, expected)
    parameters["vdd"] = vdd
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")


def trim_window(code, size=TRIM_WINDOW):
    """`size` consecutive codes about `code`, inside the word."""
    low, high = model.TRIM_CODES
    if code != int(code) or not low <= code <= high:
        raise CharacteriseError(f"code {code} is not a 6-bit two's-complement code")
    first = min(max(int(code) - size // 2, low), high + 1 - size)
    return list(range(first, first + size))


def simulate_trim(folder, header, netlist):
    """Run the trim's decks in `folder`. The window of the search is centred
    on the model's code, so the model's step is taken between the decks."""
    text, expected = deck_trim_gm(header)
    gm = run_deck(folder, "trim_gm", text, expected)
    text, expected = deck_trim_step(header, netlist)
    steps = run_deck(folder, "trim_step", text, expected)
    search = model_trim_steps(gm, steps)[TRIM_SEARCH]
    codes = trim_window(model.trim_code(steps["planted_offset"], search))
    text, expected = deck_trim_window(header, netlist, codes)
    window = run_deck(folder, "trim_window", text, expected)
    window = {code: window[f"window{index}"] for index, code in enumerate(codes)}
    code = trim.best_code(window)
    text, expected = deck_trim_ends(header, netlist, code)
    ends = run_deck(folder, "trim_ends", text, expected)
    run = {"gm": gm, "steps": steps, "window": window, "ends": ends}
    (folder / "trim.json").write_text(json.dumps(run, indent=1) + "\n")
    return run


# model from a run folder

def drive_limit(table, band=DRIVE_BAND):
    """Magnitude of the load current at which |out - inp| first reaches `band`."""
    current = np.abs(vector(table, "i-sweep"))
    error = np.abs(vector(table, "out") - vector(table, "inp"))
    if np.any(np.diff(current) <= 0):
        raise model.ModelError("drive sweep does not move away from zero current")
    beyond = np.nonzero(error >= band)[0]
    if beyond.size == 0:
        raise model.ModelError(
            f"output stays within {band * 1e3:g} mV up to {current[-1] * 1e3:g} mA")
    index = beyond[0]
    if index == 0:
        raise model.ModelError(f"output is {error[0] * 1e3:.1f} mV off with no load")
    fraction = (band - error[index - 1]) / (error[index] - error[index - 1])
    return float(current[index - 1] + fraction * (current[index] - current[index - 1]))


def load_run(folder):
    """The model's parameters from one model bench run folder."""
    folder = Path(folder)
    path = folder / "parameters.json"
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such file")
    try:
        parameters = json.loads(path.read_text())
        op, transfer = parameters["op"], parameters["transfer"]
    except (ValueError, KeyError, TypeError) as error:
        raise CharacteriseError(f"{path}: not a parameter file ({error})")

    load = read_wrdata(folder / "load.dat")
    level = read_wrdata(folder / "level.dat")
    loop = read_wrdata(folder / "loop.dat")
    noise = read_wrdata(folder / "noise.dat")

    low, high = model.follower_range(
        vector(level, "inp"), vector(level, "out"), REST, RANGE_LIMIT)
    gate_of_level = 0.5 * (vector(level, "xdut.xcore.a") + vector(level, "xdut.xcore.b"))
    stage = model.OutputStage(
        current=vector(load, "i-sweep"),
        gate_of_current=0.5 * (vector(load, "xdut.xcore.a") + vector(load, "xdut.xcore.b")),
        level=vector(level, "out")[low:high + 1],
        gate_of_level=gate_of_level[low:high + 1],
        rest=REST,
    )
    frequency = vector(loop, "frequency")
    loop_gain = -vector(loop, "out", real=False) / vector(loop, "inn", real=False)

    pair_gm = sum(op[f"{device}_gm"] for device in MATCHED[0][2])
    groups = []
    for group, kind, side, resistor in MATCHED:
        gm = sum(op[f"{device}_gm"] for device in side)
        current = sum(abs(op[f"{device}_ids"]) for device in side)
        if resistor:
            gm = model.degenerated_gm(gm, op[f"{resistor}_v"] / current)
        sizes = device_sizes("wd_fc")
        area = sum(sizes[device][0] * sizes[device][1] for device in side)
        groups.append((kind, gm, current, area))

    return {
        "stage": stage,
        "loop_frequency": frequency,
        "loop": loop_gain,
        "pair_gm": pair_gm,
        "groups": groups,
        "op": op,
        "transfer": transfer,
        "range": (float(vector(level, "inp")[low]), float(vector(level, "inp")[high])),
        "noise_frequency": vector(noise, "frequency"),
        "noise": vector(noise, "inoise_spectrum"),
        "drive": (drive_limit(read_wrdata(folder / "source.dat")),
                  drive_limit(read_wrdata(folder / "sink.dat"))),
    }


def model_thd(run, amplitude=AMPLITUDE, frequency=FREQUENCY):
    errors = model.distortion(
        run["stage"], run["loop_frequency"], run["loop"], amplitude, frequency,
        LOAD_RESISTANCE, LOAD_CAPACITANCE,
    )
    return model.thd_dbc(errors, amplitude)


def figures(run):
    op, transfer = run["op"], run["transfer"]
    open_loop = model.open_loop_figures(run["loop_frequency"], run["loop"], REST)
    first_stage, output_stage = model.slew_limits(
        abs(op["tail_ids"]), op["comp_c"], run["stage"].slope(LOAD_RESISTANCE),
        DRIVE_CURRENT, LOAD_CAPACITANCE,
    )
    return {
        "model_thd_dbc": model_thd(run),
        "offset_sigma_mv": 1e3 * model.offset_sigma(run["pair_gm"], run["groups"]),
        "offset_systematic_mv": 1e3 * transfer["offset"],
        "gain_db": open_loop["gain_db"],
        "gain_error_uv": 1e6 * open_loop["gain_error_v"],
        "slew_v_per_us": 1e-6 * min(first_stage, output_stage),
        "slew_output_stage_v_per_us": 1e-6 * output_stage,
        "dotnoise_1khz_nv_per_rthz": 1e9 * model.density_at(
            run["noise_frequency"], run["noise"], NOISE_SPOT),
        "dotnoise_rms_uv": 1e6 * model.integrated_noise(
            run["noise_frequency"], run["noise"], *NOISE_BAND),
        "supply_ua": 1e6 * transfer["supply"],
        "output_quiescent_ua": 1e6 * abs(op["outp_ids"]),
        "tail_ua": 1e6 * abs(op["tail_ids"]),
        "miller_pf": 1e12 * op["comp_c"],
        "gate_slope": run["stage"].slope(LOAD_RESISTANCE),
        "drive_source_ma": 1e3 * run["drive"][0],
        "drive_sink_ma": 1e3 * run["drive"][1],
        "range_low_v": run["range"][0],
        "range_high_v": run["range"][1],
    }


# the trim's figures

def unit_current(into_fl, from_fr, code=TRIM_UNIT_CODE):
    """Current per code step of a trim at `code`, from what it puts into fl
    and what it takes from fr."""
    if not (into_fl > 0 and from_fr > 0):
        raise CharacteriseError(f"trim copy at code {code} puts {into_fl:.3g} A into fl and "
                                f"takes {from_fr:.3g} A from fr, both must be positive")
    return (into_fl + from_fr) / code


def transistor_step(up, down, span=TRIM_SPAN):
    """Offset moved per code from code -span to code span, signed along the code."""
    return (up - down) / (2 * span)


def model_trim_steps(gm, steps):
    """The model's step at each temperature of the trim decks."""
    modelled = {}
    for name, _ in TRIM_TEMPERATURES:
        unit = unit_current(steps[f"unit_fl_{name}"], steps[f"unit_fr_{name}"])
        modelled[name] = model.trim_step(unit, gm[f"pair_gm_{name}"])
    return modelled


def trim_figures(run):
    """The model's trim beside the transistors', in mV, nA and uS. Residuals
    are signed, out - inp with the plant in."""
    gm, steps, window, ends = run["gm"], run["steps"], run["window"], run["ends"]
    window = {int(code): value for code, value in window.items()}
    modelled = model_trim_steps(gm, steps)
    planted = steps["planted_offset"]
    code = trim.best_code(window)
    residuals = {TRIM_SEARCH: window[code], **{name.removeprefix("residual_"): value
                                               for name, value in ends.items()}}
    missing = [name for name, _ in TRIM_TEMPERATURES if name not in residuals]
    if missing:
        raise CharacteriseError(f"no trim residual at the {' and '.join(missing)} temperature")
    names = [(name, "" if name == TRIM_SEARCH else f"_{name}") for name, _ in TRIM_TEMPERATURES]

    figures = {}
    for name, suffix in names:
        unit = unit_current(steps[f"unit_fl_{name}"], steps[f"unit_fr_{name}"])
        figures[f"trim_unit{suffix}_na"] = 1e9 * unit
    for name, suffix in names:
        figures[f"pair_gm{suffix}_us"] = 1e6 * gm[f"pair_gm_{name}"]
    for name, suffix in names:
        figures[f"model_trim_step{suffix}_mv"] = 1e3 * modelled[name]
        figures[f"trim_step{suffix}_mv"] = 1e3 * transistor_step(
            steps[f"offset_up_{name}"], steps[f"offset_down_{name}"])
    figures["trim_planted_offset_mv"] = 1e3 * planted
    figures["model_trim_code"] = model.trim_code(planted, modelled[TRIM_SEARCH])
    figures["trim_code"] = code
    for name, suffix in names:
        figures[f"model_trim_residual{suffix}_mv"] = 1e3 * model.trim_residual(
            planted, code, modelled[name])
        figures[f"trim_residual{suffix}_mv"] = 1e3 * residuals[name]
    return figures


def transistor_thd(folder):
    table = read_wrdata(Path(folder) / "thd.dat")
    time = time_scale(table)
    return thd_dbc(time, vector(table, "vout")), thd_dbc(time, vector(table, "vlin"))


def write_sweep(folder, run):
    rows = ["frequency_hz,amplitude_v,thd_dbc"]
    for amplitude in SWEEP_AMPLITUDES:
        rows.append(f"{FREQUENCY:g},{amplitude:g},{model_thd(run, amplitude, FREQUENCY):.3f}")
    for frequency in SWEEP_FREQUENCIES:
        rows.append(f"{frequency:g},{AMPLITUDE:g},{model_thd(run, AMPLITUDE, frequency):.3f}")
    (Path(folder) / "thd_sweep.csv").write_text("\n".join(rows) + "\n")


def format_figure(value):
    return np.format_float_positional(
        float(value), precision=6, unique=False, fractional=False, trim="-"
    )


def bench(folder):
    """The model bench at one corner: simulate, fit, compare, print."""
    folder = Path(folder)
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    simulate(folder, header, netlist, vdd)
    trimmed = trim_figures(simulate_trim(folder, header, netlist))

    run = load_run(folder)
    results = figures(run)
    transistors, floor = transistor_thd(folder)
    results["transistor_thd_dbc"] = transistors
    results["floor_dbc"] = floor
    results.update(trimmed)
    write_sweep(folder, run)

    print("dotnoise figures are input-referred noise from ngspice .noise")
    print(f"trim residuals are signed, out - inp with {TRIM_PLANT * 1e3:g} mV planted in "
          "series with inp")
    for name, value in results.items():
        print(f"{name} = {format_figure(value)}")
    # last, so that a floor too close to the transistors' THD leaves every other figure printed
    error = model.thd_error_db(results["model_thd_dbc"], transistors, floor)
    print(f"thd_error_db = {format_figure(error)}")


# records from the model, outside CI

CORNERS = ["tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_125c"]
RECORD_AMPLITUDES = [0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 0.9, 1.0]
RECORD_FREQUENCIES = [20, 100, 300, 1e3, 3e3, 10e3, 30e3]
RECORD_SAMPLES = 100000
RECORD_SEED = 7


def records(runs):
    """Markdown tables of the model's THD against amplitude and frequency, and
    of its offset over many drawn samples, from the model bench's run folders."""
    loaded = {corner: load_run(Path(runs) / corner) for corner in CORNERS}
    lines = [
        "All figures below come from the model (whisper_drive.model) with parameters from",
        f"the model bench's run folders in {runs}, never from a transient.",
        "",
        f"THD (dBc) at {FREQUENCY:g} Hz against amplitude about {REST} V, 20 kOhm to "
        f"{REST} V and 10 pF:",
        "",
        "| amplitude (V) | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for amplitude in RECORD_AMPLITUDES:
        cells = []
        for corner in CORNERS:
            try:
                cells.append(f"{model_thd(loaded[corner], amplitude, FREQUENCY):.1f}")
            except model.ModelError:
                cells.append("outside the sweep")
        lines.append(f"| {amplitude:g} | " + " | ".join(cells) + " |")
    lines += [
        "",
        f"THD (dBc) at {AMPLITUDE:g} V against frequency, same load:",
        "",
        "| frequency (Hz) | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for frequency in RECORD_FREQUENCIES:
        cells = [f"{model_thd(loaded[corner], AMPLITUDE, frequency):.1f}" for corner in CORNERS]
        lines.append(f"| {frequency:g} | " + " | ".join(cells) + " |")
    lines += [
        "",
        f"Input offset over {RECORD_SAMPLES} amplifiers drawn from the kit's Pelgrom "
        f"coefficients (seed {RECORD_SEED}), systematic offset not included:",
        "",
        "| corner | sigma (mV) | largest (mV) | beyond 3 mV |",
        "|---|---|---|---|",
    ]
    for corner in CORNERS:
        run = loaded[corner]
        samples = 1e3 * model.offset_samples(
            run["pair_gm"], run["groups"], RECORD_SAMPLES, RECORD_SEED)
        beyond = np.mean(np.abs(samples) > 3.0)
        lines.append(f"| {corner} | {np.std(samples):.3f} | {np.max(np.abs(samples)):.2f} | "
                     f"{100 * beyond:.2f} % |")
    lines += [
        "",
        "Offset sigma (mV) of each matched group alone, as the model adds them:",
        "",
        "| group | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for index, (group, *_) in enumerate(MATCHED):
        cells = [f"{1e3 * model.offset_sigma(loaded[c]['pair_gm'], [loaded[c]['groups'][index]]):.3f}"
                 for c in CORNERS]
        lines.append(f"| {group} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m whisper_drive.characterise",
        description="The model bench: characterise the amplifier at $SIGNOFF_CORNER and "
                    "compare the model's THD with the transistors'. With --records RUNS, "
                    "print the model's records from the bench's run folders instead.",
    )
    parser.add_argument("--records", metavar="RUNS")
    options = parser.parse_args(argv)
    try:
        if options.records:
            print(records(options.records), end="")
        else:
            bench(environment("SIGNOFF_DIR"))
    except (CharacteriseError, MeasureError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
