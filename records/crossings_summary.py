import sys
from pathlib import Path

NAMES = {
    "slow_cold": "ss, 3.0 V, -40 C",
    "fast_hot_3v0": "ff, 3.0 V, 125 C",
    "typical_125c": "tt, 3.3 V, 125 C",
    "slow_125c": "ss, 3.0 V, 125 C",
    "fast_m40c_3v6": "ff, 3.6 V, -40 C",
    "slow_m40c_3v6": "ss, 3.6 V, -40 C",
    "slow_fast_passives": "ss, 3.0 V, -40 C, bcs passives",
    "fast_slow_passives": "ff, 3.6 V, 125 C, wcs passives",
}
HEADER = ["Crossing", "Start-up (us)", "Sense (uA)", "Gain (dB)", "Margin 2 / 20 pF (deg)",
          "Largest shift (mV)", "Least vds - vdsat at rest / driving (mV)", "lb - b (mV)",
          "Supply (uA)"]
FIELDS = ["settle", "sense", "gain", "margin_2p", "margin_20p", "shift", "rest", "driving",
          "lb", "supply"]


def read(table):
    crossings = {}
    for line in Path(table).read_text().splitlines():
        if not line.startswith("| ") or line.startswith("| Crossing"):
            continue
        _, name, run, printed, _ = [cell.strip() for cell in line.split("|")]
        if name not in NAMES:
            raise SystemExit(f"crossings_summary: unknown crossing {name!r}")
        figures = dict(field.split("=") for field in printed.split())
        found = crossings.setdefault(name, {})
        bench = run.split()[0]
        if bench == "startup":
            found["settle"] = float(figures["settle_us"])
            found["sense"] = float(figures["overhead_ua"])
        elif bench == "drive":
            found["shift"] = max(float(figures["source_shift_mv"]),
                                 float(figures["sink_shift_mv"]))
        elif bench == "headroom":
            # the floating pair's own vds is set by the class-ab loops, not a signal path
            margins = {key: float(value) for key, value in figures.items()
                       if key.startswith("margin_") and not key.startswith("margin_mab")}
            found["rest"] = 1e3 * min(v for k, v in margins.items() if k.endswith("_rest_v"))
            found["driving"] = 1e3 * min(v for k, v in margins.items()
                                         if not k.endswith("_rest_v"))
            found["lb"] = float(figures["lb_minus_b_mv"])
        elif bench == "loop":
            found["margin_20p" if "cload_20p" in run else "margin_2p"] = float(figures["pm_deg"])
            found["gain"] = float(figures["gain_db"])
        elif bench == "iq":
            found["supply"] = float(figures["supply_ua"])
    return crossings


def main(table):
    crossings = read(table)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - " + "\n     - ".join(HEADER)]
    for name, label in NAMES.items():
        found = crossings.get(name, {})
        missing = [field for field in FIELDS if field not in found]
        if missing:
            raise SystemExit(f"crossings_summary: {name} has no {', '.join(missing)}")
        cells = [label, f"{found['settle']:.1f}", f"{found['sense']:.3f}", f"{found['gain']:.1f}",
                 f"{found['margin_2p']:.1f} / {found['margin_20p']:.1f}", f"{found['shift']:.3f}",
                 f"{found['rest']:.0f} / {found['driving']:.0f}", f"{found['lb']:.1f}",
                 f"{found['supply']:.2f}"]
        lines.append("   * - " + "\n     - ".join(cells))
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/records/crossings/table.md")
