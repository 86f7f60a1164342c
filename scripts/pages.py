"""Readers of configurations and of signoff's run files, and reStructuredText pieces."""

import csv
import math
import re
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from eupnea.wrdata import DataError, read_json, read_text

ROOT = Path(__file__).resolve().parents[1]
REPORT_KEYS = {"version": str, "verdict": str, "not_run": list, "figures": dict, "checks": dict, "inputs": dict}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def load(path):
    """A configuration with the [[corner]], [[spec]], [[bench]] and [[cell]] tables of the files it includes."""
    config = tomllib.loads((ROOT / path).read_text())
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = load(name)
        for key in ("corner", "spec", "bench", "cell"):
            config[key] = included.get(key, []) + config.get(key, [])
    return config


def paragraph(words, width=90):
    return textwrap.fill(" ".join(words.split()), width, break_on_hyphens=False).splitlines() + [""]


def list_table(header, rows, widths=None):
    text = [".. list-table::", "   :header-rows: 1"] + ([f"   :widths: {widths}"] if widths else []) + [""]
    for cells in [header] + rows:
        text += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return text + [""]


def read_report(path):
    """signoff's report.json, with the keys that the datasheet reads."""
    report = read_json(path, "report")
    for key, kind in REPORT_KEYS.items():
        if key not in report:
            raise DataError(f"{path}: report has no {key}")
        if not isinstance(report[key], kind):
            raise DataError(f"{path}: {key} of the report is not a {kind.__name__}")
    return report


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str = ""

    @property
    def corner(self):
        return re.split(r"[ ,]", self.where, maxsplit=1)[0]

    @property
    def folder(self):
        """The run folder that signoff names after WHERE (tt vicm=0.85 runs in tt_vicm_0.85)."""
        return re.sub(r"[ =]", "_", self.where)


def read_values(path):
    """spec/values.csv: one figure of one row at one place of the run per line."""
    lines = read_text(path, "values file").splitlines()
    if not lines:
        raise DataError(f"{path}: values file is empty")
    found = []
    for number, fields in enumerate(csv.reader(lines), 1):
        if number == 1:
            if fields != VALUES_HEADER:
                raise DataError(f"{path}: line 1: expected the header {','.join(VALUES_HEADER)}")
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DataError(f"{path}: line {number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        if not row or not where:
            raise DataError(f"{path}: line {number}: no row or no place")
        try:
            value = float(text)
        except ValueError:
            raise DataError(f"{path}: line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DataError(f"{path}: line {number}: value {text} is not finite")
        found.append(Value(row, where, value, unit, netlist))
    if not found:
        raise DataError(f"{path}: values file holds no figures")
    return found


def read_table(path):
    """spec/table.md as one dict of its columns for each row, keyed by the row's description."""
    lines = [line.strip() for line in read_text(path, "table").splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise DataError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise DataError(f"{path}: the table has no Row or no Status column")
    rows = {}
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DataError(f"{path}: table line {number}: {len(cells)} cells, expected {len(header)}")
        rows[cells[header.index("Row")]] = dict(zip(header, cells))
    return rows
