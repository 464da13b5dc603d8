import importlib.util
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from meridian_mac.layout import regfile

SCRIPT = ROOT / "scripts" / "plot_floorplan.py"


def plot(gds, png):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), str(png)], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)


def write_gds(path, cells):
    layout = db.Layout()
    for name in cells:
        layout.create_cell(name).shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 2, 1))
    layout.write(str(path))
    return path


def test_missing_gds_fails(tmp_path):
    done = plot(tmp_path / "absent.gds", tmp_path / "plot.png")
    assert done.returncode != 0
    assert "no GDS at" in done.stderr
    assert not (tmp_path / "plot.png").exists()


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file\n" * 8)
    done = plot(gds, tmp_path / "plot.png")
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_gds_without_top_cell_fails(tmp_path):
    done = plot(write_gds(tmp_path / "empty.gds", []), tmp_path / "plot.png")
    assert done.returncode != 0
    assert "no top cell" in done.stderr


def test_gds_with_two_top_cells_fails(tmp_path):
    done = plot(write_gds(tmp_path / "two.gds", ["one", "two"]), tmp_path / "plot.png")
    assert done.returncode != 0
    assert "2 top cells" in done.stderr


def test_one_box_gives_a_png_naming_its_generator(tmp_path):
    png = tmp_path / "plot.png"
    done = plot(write_gds(tmp_path / "tiny.gds", ["tiny"]), png)
    assert done.returncode == 0, done.stderr
    data = png.read_bytes()
    assert data.startswith(b"\x89PNG\r\n\x1a\n")
    assert b"tEXtSoftware\0scripts/plot_floorplan.py" in data


def test_a_figure_gone_from_the_generator_fails(monkeypatch):
    spec = importlib.util.spec_from_file_location("plot_floorplan", SCRIPT)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    monkeypatch.delattr(regfile, "FIRST_WORD")
    with pytest.raises(SystemExit, match="no longer defines FIRST_WORD"):
        script.regions()
