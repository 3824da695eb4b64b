"""Integer nanometre coordinates (1 unit = 1 nm), as in the laygo2 model: no float drift."""


def nm(um: float) -> int:
    """um -> integer nm, snapped to the 5 nm manufacturing grid (x.1)."""
    v = int(round(um * 1000))
    return 5 * int(round(v / 5))


def um(v: int) -> float:
    return v / 1000.0
