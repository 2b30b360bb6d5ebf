"""Figures that the benches print as 'name = value' lines."""

import math
import re
import tomllib
from pathlib import Path

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def number(text, what, error=ValueError):
    try:
        value = float(text)
    except ValueError:
        raise error(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise error(f"{what} is {text}")
    return value


def parse_printed(text, what, error=ValueError):
    """Every 'name = value' line of a run log; a name printed twice or a value that is no number fails."""
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        if match[1] in figures:
            raise error(f"{what}: {match[1]} is printed twice")
        figures[match[1]] = number(match[2], f"{what}: {match[1]}", error)
    return figures


def read_plan(path, names, error=ValueError):
    """The named 'name = value' lines of a bench's plan file; a missing file or name fails."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise error(f"no plan: {problem}") from None
    plan = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match[1] in names:
            plan[match[1]] = number(match[2], f"{path}: {match[1]}", error)
    missing = [name for name in names if name not in plan]
    if missing:
        raise error(f"{path} lacks {', '.join(missing)}")
    return plan


def load_config(root, path):
    """A signoff configuration with its included files merged, as signoff reads it."""
    data = tomllib.loads((root / path).read_text())
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in load_config(root, Path(name)).items():
            if isinstance(value, list):
                data[key] = value + data.get(key, [])
            else:
                data.setdefault(key, value)
    return data
