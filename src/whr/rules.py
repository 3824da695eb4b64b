"""The rule table (rules/sky130.yaml) and layer map (rules/layers.yaml), in integer nm."""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

import yaml

from .errors import WhrError
from .units import nm

RULES_DIR = Path(__file__).resolve().parents[2] / "rules"


class Rules:
    """rules.get('licon.size') -> nm; the YAML groups keep the kit rule name in a comment."""

    def __init__(self, data: dict, path: Path):
        self.data, self.path = data, path

    def get(self, dotted: str) -> int:
        group, key = dotted.split(".", 1)
        try:
            return nm(self.data[group][key])
        except KeyError:
            raise WhrError(f"{self.path}: no rule '{dotted}'") from None

    __call__ = get

    @property
    def grid(self) -> int:
        """The manufacturing grid (x.1), nm."""
        return nm(self.data["grid"])

    def area(self, dotted: str) -> int:
        """An area rule (um2 in the table, e.g. met1.min_area) in nm2."""
        group, key = dotted.split(".", 1)
        try:
            return int(round(float(self.data[group][key]) * 1e6))
        except KeyError:
            raise WhrError(f"{self.path}: no rule '{dotted}'") from None

    def kit_name(self, dotted: str) -> str:
        """The kit's name of a rule, as the table's comment gives it first ('met1.space'
        -> 'm1.2', 'nwell.space' -> 'nwell.2a')."""
        group, key, cur = *dotted.split(".", 1), None
        for line in self.path.read_text().splitlines():
            m = re.match(r"^(\w+):", line)
            if m:
                cur = m[1]
                continue
            m = re.match(r"^\s+(\w+):[^#]*#\s*(\S+)", line)
            if m and cur == group and m[1] == key:
                return m[2]
        raise WhrError(f"{self.path}: no kit rule name for '{dotted}'")

    def magic_name(self, dotted: str) -> str:
        """The rule's name as Magic's DRC messages print it: the periphery rules' m1.N /
        ct.N / difftap.N are met1.N / mcon.N / diff/tap.N there, the rest as the kit."""
        kit = self.kit_name(dotted)
        for a, b in (("m1.", "met1."), ("m2.", "met2."), ("ct.", "mcon."), ("difftap.", "diff/tap.")):
            if kit.startswith(a):
                return b + kit[len(a):]
        return kit


@lru_cache(maxsize=None)
def rules(name: str = "sky130") -> Rules:
    path = RULES_DIR / f"{name}.yaml"
    return Rules(yaml.safe_load(path.read_text()), path)


@lru_cache(maxsize=None)
def layers() -> dict:
    """layer name -> {'drawing': (l, d), 'label': (l, d), 'pin': (l, d)}."""
    data = yaml.safe_load((RULES_DIR / "layers.yaml").read_text())
    return {k: {p: tuple(v) for p, v in purposes.items()} for k, purposes in data.items()}
