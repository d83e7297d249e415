import os
import re

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/layout/bsw_core.gds")
TECH = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/magic/sky130A.tech")
PROBED = "in out pw bt pre pre_b hold_b hold_g hold_w kick_b vdd vss bb g pg gtie lift kick dbl dblx gi go gob tin tout"


@pytest.fixture(scope="module")
def layout():
    if not os.path.exists(GDS):
        pytest.fail("build/layout/bsw_core.gds is missing: run make layout first")
    drawn = db.Layout()
    drawn.read(GDS)
    return drawn


def region(drawn, layer, datatype):
    top = drawn.top_cell()
    return db.Region(top.begin_shapes_rec(drawn.layer(layer, datatype))).merged()


def bsw_line(name):
    with open(os.path.join(ROOT, "cells/bsw.spice")) as handle:
        for line in handle:
            if line.split() and line.split()[0] == name:
                return line
    raise AssertionError(f"{name} is not in cells/bsw.spice")


def diode(name):
    line = bsw_line(name)
    area = float(re.search(r"area=([0-9.]+)", line).group(1))
    perimeter = float(re.search(r"(?:perim|pj)=([0-9.]+)", line).group(1))
    return area, perimeter


def femtofarads(name):
    value = bsw_line(name).split()[3]
    match = re.fullmatch(r"(-?[0-9.]+)f", value)
    if match is None:
        raise AssertionError(f"{name}: {value} is not in fF")
    return float(match.group(1))


def wells(drawn):
    """Deep n-well, the p-well inside it and the n-well on bt, the largest n-well outside the deep n-well
    (the other holds the kick driver on vdd)."""
    deep = region(drawn, 64, 18)
    nwell = region(drawn, 64, 20)
    pwell = deep - nwell
    outside = [db.Region(polygon) for polygon in nwell.each() if (db.Region(polygon) & deep).is_empty()]
    assert deep.count() == 1 and pwell.count() == 1 and len(outside) == 2
    boost = max(outside, key=lambda well: well.area())
    return deep, pwell, boost


def test_well_diodes_have_the_drawn_sizes(layout):
    scale = layout.dbu
    deep, pwell, boost = wells(layout)
    assert diode("XDDN") == pytest.approx((deep.area() * scale**2, deep.perimeter() * scale), abs=0.01)
    assert diode("DPW") == pytest.approx((pwell.area() * scale**2, pwell.perimeter() * scale), abs=0.01)
    assert diode("DNW") == pytest.approx((boost.area() * scale**2, boost.perimeter() * scale), abs=0.01)


def well_capacitance(types):
    """Magic's extracted capacitance of a well layer, aF/um^2, from the first line of the kit's tech file
    that starts with these words."""
    if not os.path.exists(TECH):
        pytest.fail(f"the kit's Magic tech file is missing: {TECH}")
    with open(TECH) as handle:
        for line in handle:
            words = line.split()
            if words[:len(types)] == types:
                return float(words[-1])
    raise AssertionError(f"no line {' '.join(types)} in {TECH}")


def test_extracted_well_capacitance_is_taken_out_again(layout):
    square = layout.dbu**2
    deep, pwell, boost = wells(layout)
    deep_cap = well_capacitance(["defaultareacap", "dnwell", "dwell"])
    pwell_cap = well_capacitance(["defaultoverlap", "pwell", "well", "dnwell", "dwell"])
    nwell_cap = well_capacitance(["defaultareacap", "nwell", "well", "dnwell", "dwell"])
    assert femtofarads("Cwell_dnw") == pytest.approx(-deep_cap * deep.area() * square / 1000, abs=0.01)
    assert femtofarads("Cwell_pw") == pytest.approx(-pwell_cap * pwell.area() * square / 1000, abs=0.01)
    assert femtofarads("Cwell_bt") == pytest.approx(-nwell_cap * boost.area() * square / 1000, abs=0.01)


def test_probed_nodes_are_labelled_in_the_top_cell(layout):
    top = layout.top_cell()
    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    assert set(PROBED.split()) <= labels
