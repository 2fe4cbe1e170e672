"""Reading what the ngspice decks write.

The decks write vectors with

    set wr_singlescale
    set wr_vecnames
    option numdgt=10
    wrdata NAME.dat v(a) v(b) i(vx)

ngspice 45 then writes a whitespace table. Its first line holds the column names, the scale first (`time`,
`frequency`, ...). A complex vector (any AC vector, such as v(out) or a `let tv = ...` ratio) takes two columns under
the same name, repeated: the real part, then the imaginary part. A real vector takes one column. Without
wr_singlescale ngspice repeats the scale column before each vector; such copies are checked and dropped.
"""

import math
from pathlib import Path

import numpy as np

from .errors import MeasureError


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _columns(path, names):
    """[(name, [column indices])] from a header: one index for a real vector, two (re, im) for a complex one."""
    scale = names[0]
    plan, copies, i = [(scale, [0])], [], 1
    while i < len(names):
        name = names[i]
        if name == scale:
            copies.append(i)
            i += 1
        elif i + 1 < len(names) and names[i + 1] == name:
            plan.append((name, [i, i + 1]))
            i += 2
        else:
            plan.append((name, [i]))
            i += 1
    seen = [name for name, _ in plan]
    twice = sorted({name for name in seen if seen.count(name) > 1})
    if twice:
        raise MeasureError(f"{path}: the header names {', '.join(twice)} more than once, so a column is ambiguous")
    return plan, copies


def read_wrdata(path, required=()):
    """Read an ngspice wrdata table into {lower-case column name: numpy array}.

    Complex vectors (a name repeated in two adjacent header columns) come back as complex arrays, the others as
    float arrays. `required` names the columns the caller needs (case-insensitive). Raises MeasureError for a
    missing or empty file, a header without the names (wr_vecnames unset), a missing required column, a row with
    a different number of fields than the header, a field that is not a finite number, or a file with no data.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the deck run its wrdata?)")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)]
    lines = [(number, words) for number, words in lines if words]
    if not lines:
        raise MeasureError(f"{path}: the file is empty")
    header = [word.lower() for word in lines[0][1]]
    if any(_is_number(word) for word in header):
        raise MeasureError(f"{path}: the first line holds numbers, not column names (set wr_vecnames in the deck)")
    plan, copies = _columns(path, header)
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} fields where the header has {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            bad = next(word for word in words if not _is_number(word))
            raise MeasureError(f"{path}:{number}: '{bad}' is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: a field is not finite ({' '.join(words)})")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: a header but no data")
    table = np.array(rows)
    for index in copies:
        if not np.allclose(table[:, index], table[:, 0], rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: column {index + 1} is named like the scale '{header[0]}' but differs from it")
    data = {}
    for name, indices in plan:
        data[name] = table[:, indices[0]] if len(indices) == 1 else table[:, indices[0]] + 1j * table[:, indices[1]]
    missing = [name for name in required if name.lower() not in data]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}; the file has {', '.join(data)}")
    return data


def read_params(path, required=()):
    """Read a small 'name = number' file (as a deck's `echo "t_step = $&ts" > load_step.par` writes it).

    Blank lines and lines starting with '#' or '*' are skipped. Returns {lower-case name: float}. Raises
    MeasureError for a missing file, a line that is not 'name = number', or a missing required name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (the deck should write it)")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text[0] in "#*":
            continue
        name, sep, value = text.partition("=")
        name, value = name.strip().lower(), value.strip()
        if not sep or not name.replace("_", "a").isalnum() or not _is_number(value) or not math.isfinite(float(value)):
            raise MeasureError(f"{path}:{number}: '{text}' is not 'name = number'")
        values[name] = float(value)
    missing = [name for name in required if name.lower() not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} in it")
    return values
