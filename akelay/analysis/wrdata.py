import math
import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def _number(token, where, error):
    try:
        value = float(token)
    except ValueError:
        value = None
    if value is not None and not math.isfinite(value):
        raise error(f"{where}: {token!r} is not a finite number")
    if value is None or not NUMBER.fullmatch(token):
        raise error(f"{where}: {token!r} is not a number")
    return value


def read(path, scale, unit, error, comments=False, falling=False):
    """Line number of the header, lower-case column names and the table of numbers of a file that
    ngspice's wrdata wrote with wr_vecnames and wr_singlescale set. SCALE names the first column, which
    must rise from row to row (fall with FALLING), and None takes whatever name ngspice gave it (temp-sweep,
    i-sweep). With COMMENTS, lines starting with '*' ahead of the header are skipped."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(f"{path}: {failure.strerror or failure}") from None
    except UnicodeDecodeError:
        raise error(f"{path} is not a text file") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    while comments and lines and lines[0][1][0].startswith("*"):
        lines.pop(0)
    if not lines:
        raise error(f"{path} is empty")
    header_number, header = lines[0]
    names = [name.lower() for name in header]
    if scale is None:
        if NUMBER.fullmatch(names[0]):
            raise error(f"{path}:{header_number}: no header of vector names (wrdata needs wr_vecnames set)")
        scale = names[0]
    elif names[0] != scale:
        raise error(f"{path}:{header_number}: the first column must be {scale} (wrdata needs wr_vecnames set)")
    if names.count(scale) != 1:
        raise error(f"{path}:{header_number}: {scale} is written more than once "
                    "(wrdata needs wr_singlescale set)")

    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(header):
            raise error(f"{path}:{number}: {len(tokens)} values under {len(header)} column names")
        rows.append([_number(token, f"{path}:{number}", error) for token in tokens])
    table = np.array(rows).reshape(len(rows), len(header))

    sense = -1 if falling else 1
    steps = np.flatnonzero(sense * np.diff(table[:, 0]) <= 0)
    if steps.size:
        number = lines[steps[0] + 2][0]
        raise error(f"{path}:{number}: {scale} {table[steps[0] + 1, 0]:.15g} {unit} does not "
                    f"{'fall' if falling else 'increase'} from {table[steps[0], 0]:.15g} {unit}")
    return header_number, names, table
