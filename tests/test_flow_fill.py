# Sequencer fill rules
import shutil
import subprocess
from pathlib import Path

import pya
import pytest

FILL = Path(__file__).resolve().parent.parent / "flow" / "fill.py"
METALS = (8, 10, 30, 50, 67)


def micron(value):
    return round(value * 1000)


def box(left, bottom, right, top):
    return pya.Box(micron(left), micron(bottom), micron(right), micron(top))


@pytest.fixture(scope="module")
def filled(tmp_path_factory):
    """Fill a small made-up block and return its layout before and after."""
    folder = tmp_path_factory.mktemp("fill")
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on the PATH")

    # Draw a die with one device, a well, a wire on each metal and a TopMetal1 strap
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    drawn = {
        (1, 0): [box(20.0, 20.0, 24.0, 22.0)],
        (5, 0): [box(21.9, 19.5, 22.1, 22.5)],
        (6, 0): [box(20.3, 20.9, 20.46, 21.06)],
        (31, 0): [box(18.0, 18.0, 26.0, 30.0)],
        (126, 0): [box(40.0, 0.0, 42.2, 60.0)],
    }
    for layer in METALS:
        drawn[(layer, 0)] = [box(0.0, 10.0 + layer / 10, 60.0, 10.2 + layer / 10)]
    for (layer, datatype), boxes in drawn.items():
        for shape in boxes:
            top.shapes(layout.layer(layer, datatype)).insert(shape)
    source, target = folder / "block.gds", folder / "filled.gds"
    layout.write(str(source))

    # Run the fill as the flow does
    print("fill: running flow/fill.py on a 60 um block")
    result = subprocess.run(["klayout", "-zz", "-rd", f"in_gds={source}", "-rd", f"out_gds={target}",
                             "-r", str(FILL)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    after = pya.Layout()
    after.read(str(target))
    return layout, after


def region(layout, layer, datatype=0):
    return pya.Region(layout.top_cell().begin_shapes_rec(layout.layer(layer, datatype))).merged()


def test_drawn_shapes_kept(filled):
    before, after = filled
    for index in before.layer_indexes():
        info = before.get_info(index)
        assert (region(before, info.layer, info.datatype) ^ region(after, info.layer, info.datatype)).is_empty()


@pytest.mark.parametrize("layer", (1, 5) + METALS + (126, 134))
def test_fill_inside_die(filled, layer):
    _, after = filled
    fill = region(after, layer, 22)
    assert not fill.is_empty()
    assert (fill - pya.Region(box(0.0, 0.0, 60.0, 60.0))).is_empty()


@pytest.mark.parametrize("layer", METALS)
def test_metal_fill_rules(filled, layer):
    _, after = filled
    fill, metal = region(after, layer, 22), region(after, layer)
    assert fill.width_check(micron(1.0)).is_empty()
    assert fill.space_check(micron(0.42)).is_empty()
    assert fill.separation_check(metal, micron(0.42)).is_empty()
    assert (fill & metal).is_empty()
    assert all(max(polygon.bbox().width(), polygon.bbox().height()) <= micron(5.0) for polygon in fill.each())


def test_top_metal_fill_rules(filled):
    _, after = filled
    for layer in (126, 134):
        fill, metal = region(after, layer, 22), region(after, layer)
        assert fill.width_check(micron(5.0)).is_empty()
        assert fill.space_check(micron(3.0)).is_empty()
        assert fill.separation_check(metal, micron(3.0)).is_empty()
        assert (fill & metal).is_empty()


def test_front_end_fill_rules(filled):
    _, after = filled
    activ_fill, gate_fill = region(after, 1, 22), region(after, 5, 22)
    activ, gatpoly, contact, well = region(after, 1), region(after, 5), region(after, 6), region(after, 31)
    assert activ_fill.width_check(micron(1.0)).is_empty()
    assert activ_fill.space_check(micron(0.42)).is_empty()
    assert activ_fill.separation_check(activ, micron(0.42)).is_empty()
    assert activ_fill.separation_check(gatpoly | contact, micron(1.1)).is_empty()
    assert gate_fill.width_check(micron(0.7)).is_empty()
    assert gate_fill.space_check(micron(0.8)).is_empty()
    assert gate_fill.separation_check(activ | gatpoly | contact, micron(1.1)).is_empty()

    # Keep both clear of the well edge
    edge = well.sized(micron(1.1)) - well.sized(-micron(1.1))
    assert (activ_fill & edge).is_empty()
    assert (gate_fill & edge).is_empty()

    # Give every dummy gate its end cap over the Activ filler
    crossings = 0
    for gate in gate_fill.each():
        for square in activ_fill.interacting(pya.Region(gate)).each():
            crossings += 1
            assert gate.bbox().left <= square.bbox().left - micron(0.18)
            assert gate.bbox().right >= square.bbox().right + micron(0.18)
    assert crossings > 0
