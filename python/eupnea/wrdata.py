"""Readers for ngspice wrdata files and JSON files, and the command-line plumbing the extractors share."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class DataError(Exception):
    """A data file or an option that does not allow the measurement."""


@dataclass
class Table:
    scale: np.ndarray
    vectors: list


def read_text(path, what):
    """The text of PATH, which holds WHAT; a missing or unreadable file is a DataError."""
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DataError(f"{path}: no such {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: cannot read the {what}: {error}") from None


def read_json(path, what):
    """The JSON object in PATH, which holds WHAT."""
    try:
        data = json.loads(read_text(path, what))
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: not JSON: {error.msg} at line {error.lineno}") from None
    if not isinstance(data, dict):
        raise DataError(f"{path}: expected an object as the {what}")
    return data


# loadtxt counts rows from 0 in a conversion error and from 1 when the column count changes
_BAD_VALUE = re.compile(r"^(.*) at row (\d+), column \d+\.?$")
_BAD_WIDTH = re.compile(r"^(.*) at row (\d+);")


def _loadtxt_error(path, error):
    message = " ".join(str(error).split())
    match = _BAD_VALUE.match(message)
    if match:
        return DataError(f"{path}: line {int(match.group(2)) + 1}: {match.group(1)}")
    match = _BAD_WIDTH.match(message)
    if match:
        return DataError(f"{path}: line {match.group(2)}: {match.group(1)}")
    return DataError(f"{path}: {message}")


def read_wrdata(path, count, complex_values=False):
    """Read COUNT vectors that `wrdata` wrote, each after its own copy of the scale column."""
    width = 2 if complex_values else 1
    step = 1 + width
    expected = count * step
    kind = "complex" if complex_values else "real"

    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise DataError(f"{path}: not a text file") from None
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise DataError(f"{path}: file is empty")

    # loadtxt would skip a blank line silently, so a file cut and joined could pass
    for number, line in enumerate(lines, 1):
        if not line.strip():
            raise DataError(f"{path}: line {number}: empty line inside the data")

    try:
        data = np.loadtxt(lines, dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        raise _loadtxt_error(path, error) from None

    columns = data.shape[1]
    if columns != expected:
        raise DataError(f"{path}: {columns} columns, expected {expected} for {count} {kind} vector(s)")

    finite = np.isfinite(data)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        raise DataError(f"{path}: line {row + 1}: value {data[row, column]} is not finite")

    scale = data[:, 0]
    for index in range(1, count):
        if not np.array_equal(data[:, index * step], scale):
            raise DataError(f"{path}: scale column of vector {index + 1} differs from the first")

    falling = np.flatnonzero(np.diff(scale) <= 0)
    if len(falling):
        raise DataError(f"{path}: line {falling[0] + 2}: scale is not strictly increasing")

    blocks = [data[:, index * step + 1:(index + 1) * step] for index in range(count)]
    if complex_values:
        vectors = [block[:, 0] + 1j * block[:, 1] for block in blocks]
    else:
        vectors = [block[:, 0] for block in blocks]
    return Table(scale, vectors)


# SPICE numbers

_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
             "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(s|hz|v)?$")


def spice_number(text):
    """Parse a number with an optional SPICE scale suffix, e.g. 50n, 1.5meg, 20ns.

    Only the units s, Hz and V may follow the suffix. SPICE itself ignores any
    trailing letters, but here a typo such as 35On must not read as 35.
    """
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"cannot parse {text!r} as a number")
    if match.group(2) == "m" and match.group(3) == "hz":
        raise ValueError(f"{text!r} reads as millihertz in SPICE, write meg for mega")
    value = float(match.group(1)) * _SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not finite")
    return value


def spice_option(text):
    try:
        return spice_number(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def spice_list(text):
    try:
        return [spice_number(item) for item in text.split(",")]
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


# command line

class CommandParser(argparse.ArgumentParser):
    """Argument parser whose errors fit on one line."""

    def error(self, message):
        sys.stderr.write(f"{self.prog}: error: {message}\n")
        sys.exit(2)


def fail(prog, message):
    sys.stderr.write(f"{prog}: error: {message}\n")
    sys.exit(1)


def report(prog, figures):
    """Print NAME = VALUE lines, or fail without printing if any value is undefined."""
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            fail(prog, f"{name} is undefined")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
