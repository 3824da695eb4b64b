"""wholerow-retarget: hardened SKY130 standard cells drawn once on hd272 and moved to hs333."""
import os as _os
from pathlib import Path as _Path

from .tools import tool_caches as _tool_caches

# tool caches under build/, never under $HOME (whr.tools.tool_caches); first, before laygo2
# (imported by .template) imports matplotlib
_os.environ.update(_tool_caches(_Path(__file__).resolve().parents[2]))

from .errors import WhrError  # noqa: E402
from .template import Template  # noqa: E402


def retarget(cell, source, target):
    """Retarget `cell` from template `source` onto `target`."""
    from .retarget import retarget as _retarget
    return _retarget(cell, source, target)


__all__ = ["Template", "retarget", "WhrError"]
__version__ = "0.1.0"
