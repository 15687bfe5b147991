"""Instances of one subcircuit in a SPICE netlist (a schematic or signoff's extraction), read by
their nets: signoff renumbers an extracted block's devices, so the model and the benches find a
device by what it joins."""
from __future__ import annotations

import dataclasses
import re


class NetlistError(RuntimeError):
    """A netlist or subcircuit that is missing or cannot be read."""


@dataclasses.dataclass
class Instance:
    name: str
    nodes: list[str]
    model: str

    @property
    def kind(self) -> str:
        if re.fullmatch(r"sg13_(lv|hv)_[np]mos", self.model):
            return "mos"
        if self.model in ("rhigh", "rppd", "rsil"):
            return "res"
        if self.model.startswith("cap_"):
            return "cap"
        return "other"

    def noise_vector(self, path: str) -> str:
        """The name of this instance's summary noise vector when it sits in instance `path`
        (the kit's subcircuits hold the device as N<model>, Nr1 or R1)."""
        inner = {"mos": f"n{self.model}", "res": "nr1", "cap": "r1"}.get(self.kind)
        if inner is None:
            raise NetlistError(f"no noise vector known for {self.name} ({self.model})")
        prefix = "r" if self.kind == "cap" else "n"
        return f"onoise_{prefix}.{path}.{self.name}.{inner}"

    def param_path(self, path: str) -> str:
        """ngspice's @-name of a MOS instance's device when it sits in instance `path`."""
        if self.kind != "mos":
            raise NetlistError(f"{self.name} is not a transistor")
        return f"n.{path}.{self.name}.n{self.model}"


def parse_subckt(text: str, name: str) -> tuple[list[str], list[Instance]]:
    """Ports and X instances of subcircuit `name` in a SPICE netlist (case-insensitive)."""
    joined: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    ports: list[str] | None = None
    insts: list[Instance] = []
    for line in joined:
        tok = line.lower().split()
        if ports is None:
            if tok[0] == ".subckt" and len(tok) > 1 and tok[1] == name.lower():
                ports = [t for t in tok[2:] if "=" not in t]
            continue
        if tok[0] == ".ends":
            return ports, insts
        if tok[0].startswith("x"):
            k = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
            if k < 3:
                raise NetlistError(f"unreadable instance line in {name}: {line}")
            insts.append(Instance(tok[0], tok[1:k - 1], tok[k - 1]))
    if ports is None:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    raise NetlistError(f"subcircuit {name} has no .ends")
