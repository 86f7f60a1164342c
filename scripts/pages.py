"""Configuration reading and reStructuredText pieces shared by the outside-CI sweep scripts."""

import subprocess
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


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


def commit_label():
    """The commit that a page was made from, marked dirty if the tree had changes."""
    found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return found.stdout.strip() or "unknown"
