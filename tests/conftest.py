import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def hd272():
    from whr import Template
    return Template.load(ROOT / "templates" / "hd272.yaml")
