"""The one reader of the YAML files the project takes as input (templates, pairs files):
a file that is missing, unreadable or not YAML is one WhrError naming it and the cause.

    load(path, what)        the parsed document (None for an empty file)
"""
from __future__ import annotations

from pathlib import Path

import yaml

from .errors import WhrError


def load(path, what: str, where: str | None = None):
    """yaml.safe_load of `path`; `what` names the kind of file in the errors ("template",
    "pairs file"), `where` the file (default: the path as given)."""
    where = str(path) if where is None else where
    try:
        return yaml.safe_load(Path(path).read_text())
    except FileNotFoundError:
        raise WhrError(f"{where}: {what} not found") from None
    except (OSError, UnicodeDecodeError) as e:
        raise WhrError(f"{where}: cannot read the {what} ({type(e).__name__}: {e})") from None
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        line = f" line {mark.line + 1}" if mark else ""
        raise WhrError(f"{where}:{line} malformed YAML ({getattr(e, 'problem', e)})") from None
