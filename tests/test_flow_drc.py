import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import flow_drc  # noqa: E402


def layout_with_pin():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ldo_ctrl")
    top.shapes(layout.layer(69, 16)).insert(db.Box(0, 0, 140, 500))
    top.shapes(layout.layer(69, 20)).insert(db.Box(1000, 0, 1140, 500))
    return layout


def test_pins_become_metal_on_their_own_layer():
    layout = layout_with_pin()
    assert flow_drc.pins_as_metal(layout, "ldo_ctrl") == 1
    metal = db.Region(layout.cell(layout.cell_by_name("ldo_ctrl")).shapes(layout.layer(69, 20)))
    assert metal.area() == 2 * 140 * 500
    assert db.Region(layout.top_cell().shapes(layout.layer(68, 20))).is_empty()


def test_missing_top_cell_fails():
    with pytest.raises(ValueError):
        flow_drc.pins_as_metal(layout_with_pin(), "other")


def test_layout_without_pins_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("ldo_ctrl")
    layout.write(str(tmp_path / "bare.gds"))
    assert flow_drc.main([str(tmp_path / "bare.gds"), str(tmp_path / "out.gds")]) == 1
    assert not (tmp_path / "out.gds").exists()
