"""wholerow-retarget: hardened SKY130 standard cells drawn once on hd272 and moved to hs333."""
from .errors import WhrError
from .template import Template


def retarget(cell, source, target):
    """Retarget `cell` from template `source` onto `target` (issue #6)."""
    from .retarget import retarget as _retarget
    return _retarget(cell, source, target)


__all__ = ["Template", "retarget", "WhrError"]
__version__ = "0.1.0"
