import argparse
import sys
import tomllib
from pathlib import Path

from whisper_drive import datasheet

CORNERS = datasheet.CORNERS
BEGIN = "<!-- results table: written by whisper_drive/results.py (make datasheet) from the runs named above; do not edit by hand -->"
END = "<!-- end of results table -->"


class ResultsError(Exception):
    pass


def read_rows(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    try:
        return datasheet.read_rows(config)
    except datasheet.DatasheetError as error:
        raise ResultsError(str(error))


def read_values(path):
    """{row: [(where, value)]} from a signoff values.csv."""
    try:
        table = datasheet.read_values(path)
    except datasheet.DatasheetError as error:
        raise ResultsError(str(error))
    return {row: list(values.items()) for row, values in table.items()}


def worst_at(row, values, corner):
    """The worst value of a row over the runs at one corner, or None if none ran there."""
    found = [value for where, value in values if where.split(",")[0].split(" ")[0] == corner]
    if not found:
        return None
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(found, key=lambda value: abs(value - middle))
    return min(found) if "min" in row else max(found)


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    else:
        text = f"at most {row['max']:g}"
    return text


def figure(value):
    if value is None:
        return ""
    magnitude = abs(value)
    if magnitude == 0 or 0.1 <= magnitude < 1e4:
        return f"{value:.4g}" if magnitude < 100 else f"{value:.1f}"
    return f"{value:.3g}"


def table(sections):
    """Markdown rows for [(rows, values, locked names)], one line a row."""
    lines = ["| Row | Unit | Limit | Kind | " + " | ".join(CORNERS) + " |",
             "|---|---|---|---|" + "---|" * len(CORNERS)]
    for rows, values, locked in sections:
        for row in rows:
            name = row["name"]
            if name not in values:
                raise ResultsError(f"row {name} has no value in its run")
            figures = [worst_at(row, values[name], corner) for corner in CORNERS]
            if all(value is None for value in figures):
                raise ResultsError(f"row {name} has no value at any of {', '.join(CORNERS)}")
            if row.get("stretch"):
                kind = "stretch"
            else:
                kind = "locked" if name in locked else "own"
            lines.append(f"| {name} | {row.get('unit', '')} | {limit_text(row)} | {kind} | "
                         + " | ".join(figure(value) for value in figures) + " |")
    return "\n".join(lines) + "\n"


def replace_between(text, body):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ResultsError("the README has no single pair of results markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n\n" + body + "\n" + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m whisper_drive.results",
        description="Write the README's results table from finished signoff runs.",
    )
    parser.add_argument("readme")
    parser.add_argument("runs", nargs="+", metavar="CONFIG=VALUES",
                        help="a configuration and the values.csv of its finished run")
    options = parser.parse_args(argv)
    try:
        sections = []
        for pair in options.runs:
            config, _, values = pair.partition("=")
            if not values:
                raise ResultsError(f"{pair}: not CONFIG=VALUES")
            rows = read_rows(config)
            locked = set()
            include = tomllib.loads(Path(config).read_text()).get("include")
            if include:
                locked = {row["name"] for row in read_rows(include)}
            sections.append((rows, read_values(values), locked))
        readme = Path(options.readme)
        if not readme.is_file():
            raise ResultsError(f"{readme}: no such file")
        text = replace_between(readme.read_text(), table(sections))
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    readme.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
