"""whr__fill_4: filler, 4 sites (see whr__fill_1)."""
from whr.library import load_source

KIND = "fill"
FUNCTION = {}


def build(t, name="whr__fill_4"):
    return load_source("whr__fill_1").build(t, name=name, sites=4)
