import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def drawn_shapes(layout, cell, spec):
    """Every non-text shape of one layer in a cell and its children, in um."""
    index = layout.find_layer(*spec)
    if index is None:
        return []
    return [found.shape().dbbox().transformed(found.dtrans())
            for found in cell.begin_shapes_rec(index).each() if not found.shape().is_text()]


def run_on_garbled_netlist(tmp_path, script, block, old, new):
    """A copy of a drawing script run on its block's netlist with one line
    garbled, which must stop before it writes a GDS."""
    import subprocess
    root = Path(__file__).resolve().parents[1]
    (tmp_path / "layout").mkdir()
    (tmp_path / "ip").mkdir()
    for name in (script, "netlist.py", "draw.py"):
        (tmp_path / "layout" / name).write_text((root / "layout" / name).read_text())
    text = (root / "ip" / f"{block}.spice").read_text()
    assert old in text
    (tmp_path / "ip" / f"{block}.spice").write_text(text.replace(old, new))
    result = subprocess.run([sys.executable, str(tmp_path / "layout" / script),
                             str(tmp_path / "out.gds")], capture_output=True, text=True, timeout=120)
    assert not (tmp_path / "out.gds").exists()
    return result


def draw_and_read(tmp_path_factory, build, name):
    """A drawing script's build() into a temp GDS, read back with its top cell."""
    import klayout.db as db
    path = tmp_path_factory.mktemp(name) / f"{name}.gds"
    build(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()

