import os
import re

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/layout/bsw_core.gds")
PROBED = "in out pw pre pre_b hold_b hold_g hold_w kick_b vdd vss bt bb g pg gtie lift kick dbl dblx gi go gob tin tout"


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


def diode(name):
    with open(os.path.join(ROOT, "cells/bsw.spice")) as handle:
        for line in handle:
            if line.split() and line.split()[0] == name:
                area = float(re.search(r"area=([0-9.]+)", line).group(1))
                perimeter = float(re.search(r"(?:perim|pj)=([0-9.]+)", line).group(1))
                return area, perimeter
    raise AssertionError(f"{name} is not in cells/bsw.spice")


def test_well_diodes_have_the_drawn_sizes(layout):
    scale = layout.dbu
    deep = region(layout, 64, 18)
    pwell = deep - region(layout, 64, 20)
    assert deep.count() == 1 and pwell.count() == 1
    assert diode("XDDN") == pytest.approx((deep.area() * scale**2, deep.perimeter() * scale), abs=0.01)
    assert diode("DPW") == pytest.approx((pwell.area() * scale**2, pwell.perimeter() * scale), abs=0.01)


def test_probed_nodes_are_labelled_in_the_top_cell(layout):
    top = layout.top_cell()
    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    assert set(PROBED.split()) <= labels
