"""Whitespace tables written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

import os
from pathlib import Path

import numpy as np


def read_table(path, error=ValueError):
    """(column names, rows as an array) of a table whose first column is a rising time.

    Any fault of the file raises `error`: a missing or empty file, a header that
    does not start with time, a row of another length, a word that is not a
    number, a value that is not finite, or a time that does not rise.
    """
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as fault:
        raise error(f"cannot read {path}: {fault.strerror}") from None
    if len(lines) < 3:
        raise error(f"{path}: fewer than two data rows")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time" or len(names) < 2:
        raise error(f"{path}: the header must start with time and name a column, got {' '.join(lines[0])}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise error(f"{path} line {number}: {len(words)} columns, expected {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise error(f"{path} line {number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise error(f"{path}: time does not rise from row to row")
    return names, data


def capture_path(given, name):
    """The capture named on the command line, else NAME in the run folder that $SIGNOFF_DIR names, else None."""
    if given:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    return os.path.join(folder, name) if folder else None
