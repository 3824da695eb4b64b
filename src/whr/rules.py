"""The rule table (rules/sky130.yaml) and layer map (rules/layers.yaml), in integer nm."""
from __future__ import annotations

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


@lru_cache(maxsize=None)
def rules(name: str = "sky130") -> Rules:
    path = RULES_DIR / f"{name}.yaml"
    return Rules(yaml.safe_load(path.read_text()), path)


@lru_cache(maxsize=None)
def layers() -> dict:
    """layer name -> {'drawing': (l, d), 'label': (l, d), 'pin': (l, d)}."""
    data = yaml.safe_load((RULES_DIR / "layers.yaml").read_text())
    return {k: {p: tuple(v) for p, v in purposes.items()} for k, purposes in data.items()}
