import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CARD = "sky130_fd_pr__model__parasitic__diode_pw2dn"
LOCAL_CARDS = [
    ("cells/bsw.spice", "bsw_pw2dn"),
    ("cells/atten.spice", "atten_pw2dn"),
]


def model_parameters(text, subckt):
    """Parameters of the diode model inside one subcircuit, as written (lower case, no spaces)"""
    body = re.search(rf"^\.subckt\s+{subckt}\s.*?^\.ends", text, re.M | re.S | re.I)
    if body is None:
        raise ValueError(f"no subcircuit {subckt}")
    lines = body.group(0).splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(r"\.model\s+\S+\s+d\s*$", line.strip(), re.I)), None)
    if start is None:
        raise ValueError(f"no diode model in {subckt}")
    parameters = {}
    for line in lines[start + 1:]:
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if not line.startswith("+"):
            break
        match = re.fullmatch(r"\+\s*(\w+)\s*=\s*(.+?)\s*", line)
        if match is None:
            raise ValueError(f"unparsed line in {subckt}: {line}")
        parameters[match.group(1).lower()] = match.group(2).replace(" ", "").replace("'", "")
    if not parameters:
        raise ValueError(f"empty diode model in {subckt}")
    return parameters


def kit_text():
    path = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"),
                        "sky130A/libs.tech/combined/continuous/models_diodes.spice")
    if not os.path.exists(path):
        pytest.fail(f"the kit's diode models are missing: {path}")
    with open(path) as handle:
        return handle.read()


@pytest.mark.parametrize("path,subckt", LOCAL_CARDS)
def test_local_card_is_the_kit_card_without_rs(path, subckt):
    kit = model_parameters(kit_text(), KIT_CARD)
    with open(os.path.join(ROOT, path)) as handle:
        local = model_parameters(handle.read(), subckt)
    assert kit["rs"] not in ("0", "{0}")
    assert float(local.pop("rs", "0")) == 0
    kit.pop("rs")
    assert local == kit


def test_parser_reads_a_known_card():
    text = ".subckt card a c\nD1 a c m\n.model m d\n+ level = 3\n+ rs = 0 ; ohm\n+ cj = {x*1e-12}\n.ends card\n"
    assert model_parameters(text, "card") == {"level": "3", "rs": "0", "cj": "{x*1e-12}"}


def test_parser_sees_a_changed_value():
    text = ".subckt card a c\n.model m d\n+ mj = 0.34\n.ends\n"
    assert model_parameters(text, "card") != {"mj": "0.33982"}


@pytest.mark.parametrize("text", [
    "",
    ".subckt card a c\nD1 a c m\n.ends\n",
    ".subckt card a c\n.model m d\n+ level 3\n.ends\n",
    ".subckt other a c\n.model m d\n+ level = 3\n.ends\n",
])
def test_parser_refuses_missing_or_garbled_cards(text):
    with pytest.raises(ValueError):
        model_parameters(text, "card")
