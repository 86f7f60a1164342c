#!/usr/bin/env python3
"""Write signoff's judged tables of the runs of a sweep below the hand-written part of its page."""

import argparse
import sys

from pages import ROOT, list_table, load, paragraph, read_report, read_table, read_values

from eupnea.wrdata import DataError, read_text

MARK = ".. begin record"
NETLISTS = {"configured": "extracted where the configuration gives a layout", "schematic": "schematic"}


def read_log(path):
    """The commit and the command that begin a run's log, and the exit status and the line before it."""
    lines = read_text(path, "run log").splitlines()
    if len(lines) < 3 or not lines[0].startswith("commit ") or not lines[-1].startswith("exit "):
        raise DataError(f"{path}: the run did not finish")
    return lines[0].split()[1], lines[1], int(lines[-1].split()[1]), lines[-2].replace(f"{ROOT}/", "").strip()


# worst value at each corner

def bounds(limit):
    low = high = None
    for part in limit.split(","):
        words = part.split()
        if words[:2] == ["at", "least"]:
            low = float(words[2])
        elif words[:2] == ["at", "most"]:
            high = float(words[2])
    return low, high


def margin(value, low, high):
    return min(value - low if low is not None else float("inf"),
               high - value if high is not None else float("inf"))


def by_corner(values, limits):
    """The worst value of each row at each corner and sweep point, as a list-table."""
    corners, cells = [], {}
    for value in values:
        corner, *words = value.where.replace(",", " ").split()
        if corner not in corners:
            corners.append(corner)
        # samples collapse into their corner, since each of them is held to the row
        key = (value.row, " ".join(word for word in words if "=" in word), corner)
        low, high = limits.get(value.row, (None, None))
        if key not in cells or margin(value.value, low, high) < margin(cells[key], low, high):
            cells[key] = value.value
    lines = dict.fromkeys(key[:2] for key in cells)
    body = [[row, point, *(f"{cells[row, point, corner]:.4g}" if (row, point, corner) in cells else ""
                           for corner in corners)] for row, point in lines]
    return list_table(["Row", "Point", *corners], body)


# page

def run_part(folder, title, names):
    """One run's part of the record, its commit, and whether the run failed."""
    commit, command, status, last = read_log(folder.with_suffix(".log"))
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    report = folder / "report.json"
    verdict = read_report(report)["verdict"] if report.is_file() else None

    # the table names a row by its description, the values file by its name
    rows = [dict(line, Row=names.get(about, about)) for about, line in table.items()]
    short = [row for row in rows if not row["Status"].startswith("met")]
    failed = (status != 0 and not short) or any(not row["Status"].startswith(("met", "missed")) for row in rows)
    kinds = sorted({NETLISTS.get(value.netlist, value.netlist) for value in values})

    lines = [title, "-" * len(title), "", ".. code-block:: sh", "", f"   {command}", ""]
    lines += paragraph(f"Commit {commit}. Netlists: {' and '.join(kinds)}. signoff exited with {status}"
                       + (f" and the verdict {verdict}" if verdict else "") + f" ({last}).")
    if short:
        lines += paragraph("Rows not met: " + "; ".join(
            f"{row['Row']}, {row['Status']} at {row['Where']}" for row in short) + ".")
    else:
        lines += paragraph("Every row was met.")
    lines += list_table(list(rows[0]), [list(row.values()) for row in rows])
    lines += ["The worst value of each row at each corner, from spec/values.csv:", ""]
    lines += by_corner(values, {row["Row"]: bounds(row["Limit"]) for row in rows})
    return lines, commit, failed


def plot(path, folders, parameter, rows, title):
    """The values of ROWS against PARAMETER, one curve for each row and corner."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    canvas, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=100)
    kinds = set()
    for folder in folders:
        curves = {}
        for value in read_values(folder / "spec" / "values.csv"):
            corner, *words = value.where.split()
            point = dict(word.split("=", 1) for word in words if "=" in word)
            if value.row in rows and parameter in point:
                kinds.add(value.netlist.replace("configured", "extracted"))
                curves.setdefault((value.row, corner), []).append((float(point[parameter].removesuffix("p")),
                                                                   value.value))
        for (row, corner), points in curves.items():
            axes.plot(*zip(*sorted(points)), "o-" if row.startswith("model") else "s--", label=f"{row}, {corner}")
    if not axes.lines:
        raise DataError(f"no values of {' or '.join(rows)} against {parameter}")
    axes.set_title(f"{title}, {' and '.join(sorted(kinds))}", fontsize=9)
    axes.set_xlabel(parameter)
    axes.set_ylabel("0.1% settling (ns)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    canvas.tight_layout()
    canvas.savefig(path, metadata={"Software": "scripts/record.py"})
    pyplot.close(canvas)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="record", description=__doc__)
    parser.add_argument("page", help="the page, with a line '.. begin record' after its hand-written part")
    parser.add_argument("target", help="the make target that ran the sweep")
    parser.add_argument("config", help="the sweep's configuration")
    parser.add_argument("runs", nargs="+", help="FOLDER=TITLE: signoff's out folder, with FOLDER.log beside it")
    parser.add_argument("--plot", action="append", default=[], metavar="PNG=PARAMETER=ROW,ROW")
    args = parser.parse_args(argv)

    page = ROOT / args.page
    text = page.read_text().splitlines() if page.is_file() else []
    if MARK not in text:
        sys.stderr.write(f"record: {args.page} has no line '{MARK}'\n")
        return 1
    kept = text[1 if text[0].startswith(".. The part below") else 0:text.index(MARK)]
    names = {spec.get("about", spec["name"]): spec["name"] for spec in load(args.config)["spec"]}

    parts, commits, failed = [], [], False
    for run in args.runs:
        folder, _, title = run.partition("=")
        try:
            part, commit, broken = run_part(ROOT / folder, title, names)
            commits.append(commit)
        except DataError as error:
            part, broken = [title, "-" * len(title), ""] + paragraph(f"The run failed: {error}"), True
        parts += part
        failed |= broken
    commit = " and ".join(dict.fromkeys(commits)) or "unknown"

    lines = [f".. The part below '{MARK}' is generated by scripts/record.py (make {args.target}) from the "
             f"runs at commit {commit}. Run it again rather than editing that part."] + kept + [MARK, ""]
    lines += paragraph(f"These are the tables of ``make {args.target}`` at commit {commit}, as signoff wrote "
                       f"them (spec/table.md and spec/values.csv of each run).") + parts
    for entry in args.plot:
        name, parameter, rows = entry.split("=")
        try:
            plot(ROOT / name, [ROOT / run.partition("=")[0] for run in args.runs], parameter, rows.split(","),
                 f"make {args.target} at commit {commit}")
        except DataError as error:
            sys.stderr.write(f"record: {name}: {error}\n")
            failed = True

    page.write_text("\n".join(lines).rstrip() + "\n")
    print(f"record: wrote {args.page} from commit {commit}" + (", with failed runs" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
