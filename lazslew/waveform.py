# ------------------------------------------------------------------------------
# waveform.py : reader for ngspice wrdata files
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

SCALE_UNITS = {"time": " s", "frequency": " Hz"}


class WaveformError(ValueError):
    pass


def read_waveform(path, columns=(), first="time"):
    path = Path(path)
    text = _read_text(path)
    lines = _content_lines(text)
    if not lines:
        raise WaveformError(f"{path}: garbled, the file holds no header")

    # header
    header_number, header = lines[0]
    names = header.split()
    if names[0] != first:
        raise WaveformError(f"{path}: garbled, line {header_number} does not start with a {first} column "
                            f"(found {' '.join(names)})")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: garbled, line {header_number} repeats a column name")

    rows = lines[1:]
    if not rows:
        raise WaveformError(f"{path}: garbled, no rows under the header")

    values = _parse_rows(path, rows, len(names), text.endswith(("\n", "\r")))
    _check_time(path, rows, values[:, 0], first)

    waveform = {name: values[:, index] for index, name in enumerate(names)}
    missing = [name for name in columns if name not in waveform]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (the file holds {', '.join(names)})")
    return waveform


def _read_text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such waveform file") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: garbled, not a text file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None


def _content_lines(text):
    # Comment lines are allowed above the header only, so that a generated file can name its generator.
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    while lines and lines[0][1].lstrip().startswith("#"):
        lines.pop(0)
    return lines


def _parse_rows(path, rows, width, complete):
    last_number = rows[-1][0]
    fields = [line.split() for _, line in rows]
    for (number, _), row in zip(rows, fields):
        if len(row) == width:
            continue
        if number == last_number and len(row) < width:
            raise WaveformError(f"{path}: truncated, the last row (line {number}) holds {len(row)} "
                                f"of {width} fields")
        raise WaveformError(f"{path}: garbled, line {number} holds {len(row)} fields, the header names {width}")
    if not complete:
        raise WaveformError(f"{path}: truncated, the last row (line {last_number}) has no line end")

    try:
        values = np.array(fields, dtype=float)
    except ValueError:
        values = None
    if values is not None and np.all(np.isfinite(values)):
        return values

    # slow path, only to name the bad field
    for (number, _), row in zip(rows, fields):
        for field in row:
            try:
                value = float(field)
            except ValueError:
                value = None
            if value is None or not np.isfinite(value):
                raise WaveformError(f"{path}: garbled, line {number} holds '{field}', which is not a finite number")
    raise WaveformError(f"{path}: garbled, the rows cannot be read as numbers")


def _check_time(path, rows, time, first="time"):
    steps = np.diff(time)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        index = bad[0] + 1
        unit = SCALE_UNITS.get(first, "")
        raise WaveformError(f"{path}: {first} does not increase at line {rows[index][0]} "
                            f"({time[index - 1]:.8e}{unit}, then {time[index]:.8e}{unit}), the record is "
                            f"truncated or garbled")
