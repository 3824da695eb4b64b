import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def hd272():
    from whr import Template
    return Template.load(ROOT / "templates" / "hd272.yaml")


import json as _json


def record_damage(kind: str, caught_by: str):
    """Must-fail tests call this once the damage they made was caught: the CI summary
    prints one line per kind (build/damage.json)."""
    p = ROOT / "build" / "damage.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    data = _json.loads(p.read_text()) if p.exists() else {}
    data[kind] = caught_by
    tmp = p.with_suffix(".tmp")
    tmp.write_text(_json.dumps(data, indent=1, sort_keys=True))
    tmp.replace(p)
