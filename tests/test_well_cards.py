import glob
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMBINED = "sky130A/libs.tech/combined/continuous/models_diodes.spice"
NORESISTOR = "sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor.model.spice"
PS2NW = "sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice"
PS2NW_NORESISTOR = "sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor.model.spice"
CORNER_FILES = "sky130A/libs.tech/ngspice/corners/{}/nonfet.spice"
COMBINED_CORNERS = "sky130A/libs.tech/combined/continuous/parameters_fet_{}.spice"
# what the noresistor card writes otherwise: rs, and cj, cjsw and bv through its own corner multipliers
DIFFERENT = {"rs", "cj", "cjsw", "bv"}


def model_parameters(text, name):
    """Parameters of the diode model `name`, as written (lower case, no spaces or quotes)"""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.model\s+{name}\s+d\s*$", line.strip(), re.I)), None)
    if start is None:
        raise ValueError(f"no diode model {name}")
    parameters = {}
    for line in lines[start + 1:]:
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if not line.startswith("+"):
            break
        match = re.fullmatch(r"\+\s*(\w+)\s*=\s*(.+?)\s*", line)
        if match is None:
            raise ValueError(f"unparsed line in {name}: {line}")
        parameters[match.group(1).lower()] = match.group(2).replace(" ", "").replace("'", "")
    if not parameters:
        raise ValueError(f"empty diode model {name}")
    return parameters


def number(text):
    """A card value as a number: a literal, or plain arithmetic on literals, with or without braces"""
    bare = text.strip("{}")
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", bare):
        raise ValueError(f"not plain arithmetic: {text}")
    return float(eval(bare, {"__builtins__": {}}))


def subcircuit_text(text, name):
    body = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
    if body is None:
        raise ValueError(f"no subcircuit {name}")
    return body.group(0)


def kit_file(path):
    full = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), path)
    if not os.path.exists(full):
        pytest.fail(f"the kit file is missing: {full}")
    with open(full) as handle:
        return handle.read()


def test_noresistor_card_is_the_pw2dn_card_without_rs():
    combined = model_parameters(subcircuit_text(kit_file(COMBINED), "sky130_fd_pr__model__parasitic__diode_pw2dn"),
                                "diodeint")
    noresistor = model_parameters(kit_file(NORESISTOR), "sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor")
    assert float(noresistor["rs"]) == 0
    assert combined["rs"] not in ("0", "{0}")
    for name in DIFFERENT:
        combined.pop(name)
        noresistor.pop(name)
    assert set(noresistor) == set(combined)
    for name in noresistor:
        assert number(noresistor[name]) == pytest.approx(number(combined[name]), rel=1e-9), name


def test_ps2nw_noresistor_card_is_the_ps2nw_card_without_rs():
    card = model_parameters(kit_file(PS2NW), "sky130_fd_pr__model__parasitic__diode_ps2nw")
    noresistor = model_parameters(kit_file(PS2NW_NORESISTOR), "sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor")
    assert float(noresistor["rs"]) == 0 and float(card["rs"]) > 0
    card.pop("rs")
    noresistor.pop("rs")
    # the card with rs also writes xw = 0, the default
    assert float(card.pop("xw")) == 0
    assert noresistor == card


def wells_text():
    with open(os.path.join(ROOT, "devices/wells.spice")) as handle:
        return handle.read().replace(" ", "")


def test_corner_multipliers_follow_the_combined_card():
    text = wells_text()
    # noresistor cj = 0.00038945e-12 * mult, combined cj = sw_pw_dnw_cj * 1e-12; the sidewall is alike
    assert "diode_pw2dn__ajunction_mult={sw_pw_dnw_cj/0.00038945}" in text
    assert "diode_pw2dn__pjunction_mult={sw_func_pw_dnw_cj}" in text
    # ps2nw: nominal cj 9.155e-5 F/m^2 against the combined n-well to p-well parameter
    assert "diode_ps2nw__ajunction_mult={sw_nw_pw_cj/9.155e-5}" in text
    assert "diode_ps2nw__pjunction_mult={sw_func_nw_pw_cj}" in text


def corner_parameter(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*{{([^}}]+)}}", text, re.M)
    if match is None:
        raise ValueError(f"no parameter {name}")
    return match.group(1)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_ps2nw_area_multiplier_matches_the_kit_corner_files(corner):
    # the combined parameter at corner_factor = 1 against the multiplier of the kit's ngspice corner file
    expression = corner_parameter(kit_file(COMBINED_CORNERS.format(corner)), "sw_nw_pw_cj")
    combined = number(expression.replace("corner_factor", "1"))
    listed = re.search(r"diode_ps2nw__ajunction_mult\s*=\s*([0-9.eE+-]+)", kit_file(CORNER_FILES.format(corner)))
    assert listed is not None
    assert combined / 9.155e-5 == pytest.approx(float(listed.group(1)), rel=0.01)


def test_cells_carry_no_model_cards():
    cards = [path for path in glob.glob(os.path.join(ROOT, "cells", "*.spice"))
             if re.search(r"^\s*\.model\s", open(path).read(), re.M | re.I)]
    assert cards == []


def test_parser_reads_a_known_card():
    text = ".model m d\n+ level = 3\n+ rs = 0 ; ohm\n+ cj = '1e-12*x'\n"
    assert model_parameters(text, "m") == {"level": "3", "rs": "0", "cj": "1e-12*x"}


def test_number_reads_arithmetic_and_refuses_names():
    assert number("{2.08e-009/1e-12}") == pytest.approx(2080)
    assert number("0.33982") == pytest.approx(0.33982)
    with pytest.raises(ValueError):
        number("{sw_pw_dnw_cj*1e-12}")


def test_parser_sees_a_changed_value():
    assert model_parameters(".model m d\n+ mj = 0.34\n", "m") != {"mj": "0.33982"}


@pytest.mark.parametrize("text", [
    "",
    ".model m d\n",
    ".model m d\n+ level 3\n",
    ".model other d\n+ level = 3\n",
])
def test_parser_refuses_missing_or_garbled_cards(text):
    with pytest.raises(ValueError):
        model_parameters(text, "m")
