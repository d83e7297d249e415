"""Flattening of the macro's SPICE netlists down to the kit's devices."""

import re

from dataclasses import dataclass, field

KIT_PREFIX = "sky130_fd_pr__"


class NetlistError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    model: str
    nets: list

    @property
    def kind(self):
        if "g5v0d10v5" in self.model and ("nfet" in self.model or "pfet" in self.model):
            return "mos5"
        if "01v8" in self.model and ("nfet" in self.model or "pfet" in self.model):
            return "mos18"
        if "diode" in self.model:
            return "diode"
        if "cap_mim" in self.model:
            return "mim"
        if "res_" in self.model:
            return "resistor"
        raise NetlistError(f"{self.path}: no class for kit model {self.model}")

    @property
    def is_pmos(self):
        return "pfet" in self.model


def logical_lines(text):
    """Lines with continuations joined and comments dropped, lowercased."""
    result = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not result:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            result[-1] += " " + stripped[1:]
            continue
        result.append(stripped)
    return [re.sub(r"\s*=\s*", "=", line).lower() for line in result]


def read_subcircuits(texts):
    """Subcircuits defined in the given netlist texts, by name."""
    found = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise NetlistError(f"nested .subckt {words[1]} inside {current.name}")
                if len(words) < 2:
                    raise NetlistError("a .subckt line without a name")
                ports = [word for word in words[2:] if "=" not in word]
                current = Subcircuit(words[1], ports)
            elif words[0] == ".ends":
                if current is None:
                    raise NetlistError(".ends without .subckt")
                found[current.name] = current
                current = None
            elif current is not None:
                current.lines.append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return found


def _instance(words):
    """Nets and model of an X line: the model is the last word before the parameters."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise NetlistError(f"instance {words[0]} has no nets")
    return plain[:-1], plain[-1]


def flatten(subcircuits, top, nets, path=""):
    """Kit devices under subcircuit `top` whose ports carry `nets`, with ngspice's hierarchical net names."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    cell = subcircuits[top]
    if len(nets) != len(cell.ports):
        raise NetlistError(f"{path or top}: {len(nets)} nets for {len(cell.ports)} ports of {top}")
    mapping = dict(zip(cell.ports, nets))

    def net(name):
        if name in mapping:
            return mapping[name]
        if name in ("0", "gnd"):
            return "0"
        return f"{path}.{name}" if path else name

    devices = []
    for words in cell.lines:
        if words[0].startswith("d"):
            inner, model = _instance(words)
            if len(inner) != 2:
                raise NetlistError(f"{path}.{words[0]}: a diode needs two nets")
            name = f"{path}.{words[0]}" if path else words[0]
            devices.append(Device(name, "diode:" + model, [net(item) for item in inner]))
            continue
        if not words[0].startswith("x"):
            continue
        inner, model = _instance(words)
        name = f"{path}.{words[0]}" if path else words[0]
        if model.startswith(KIT_PREFIX):
            devices.append(Device(name, model, [net(item) for item in inner]))
        elif model in subcircuits:
            devices.extend(flatten(subcircuits, model, [net(item) for item in inner], name))
        else:
            raise NetlistError(f"{name}: unknown subcircuit {model}")
    return devices
