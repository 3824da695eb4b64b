"""whr__fill_2: filler, 2 sites (see whr__fill_1)."""
from whr.library import load_source

KIND = "fill"
FUNCTION = {}


def build(t, name="whr__fill_2"):
    return load_source("whr__fill_1").build(t, name=name, sites=2)
