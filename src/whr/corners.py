"""Corners: the kit's names (sky130_fd_sc_hd__<corner>.lib) and what they mean for ngspice."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str          # kit corner name, e.g. tt_025C_1v80
    process: str       # section of combined/sky130.lib.spice
    temp: float        # C
    vdd: float         # V


CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 25.0, 1.80),
    "ss_100C_1v60": Corner("ss_100C_1v60", "ss", 100.0, 1.60),
}
