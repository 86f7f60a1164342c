"""Run every sign-off bench once at each crossing corner and write doc/crossings.rst."""

import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from pages import ROOT, commit_label, list_table, load, paragraph

CONFIG = "benches/crossings.toml"
LOCKED = "signoff/eupnea.limits.toml"
OUTPUT = ROOT / "doc" / "crossings.rst"
BENCHES = ["idle", "headroom", "step", "loop", "aol", "cm1", "cm2", "startup", "noise"]
PARALLEL = 2
HEADROOM_MV = 50

# bench, figure, row
ENTRIES = [
    ("step", "gain", "function_tt"),
    ("step", "gain", "function"),
    ("step", "settle_ns", "settling"),
    ("loop", "pm_deg", "pm_differential"),
    ("cm1", "pm_deg", "pm_cm_first"),
    ("cm2", "pm_deg", "pm_cm_output"),
    ("aol", "gain_db", "dc_gain"),
    ("idle", "iq_ua", "iq_output"),
    ("idle", "idd_ma", "supply_current"),
    ("headroom", "margin_mv", "headroom"),
    ("startup", "time_us", "startup"),
    ("startup", "state_err_mv", "startup_state"),
    ("noise", "vn_nv", "noise"),
    ("idle", "vocm_err_mv", "cm_error_idle"),
    ("step", "vocm_err_mv", "cm_error_step"),
]

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
ROW_LINE = re.compile(r"^row (\w+), ([^:]+?)(?: on the \w+)?: (.*)$")
ROW_VALUE = re.compile(rf"^({NUMBER}) (\S+) \(([^)]*)\) at \S+ ?([^;]*)")


def simulate(corner, bench, sweep):
    out = f"build/crossings/{corner}/{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", out]
    if sweep:
        command += ["--at", "vicm=0.85,0.95"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = f"{out}.log"
    (ROOT / log).write_text(result.stdout + result.stderr)

    figures, rows = [], {}
    figure_line = re.compile(rf"^{bench} {corner}((?: \S+=\S+)*): (.*)$")
    for line in result.stdout.splitlines():
        if match := figure_line.match(line):
            values = dict(pair.split("=", 1) for pair in match.group(2).split(", "))
            figures.append((match.group(1).strip(), {key: float(value) for key, value in values.items()}))
        elif match := ROW_LINE.match(line):
            rows[match.group(1)] = (match.group(2), match.group(3))

    # signoff sim exits 1 on a missed row too, so only an exit with no miss behind it is a failure
    failure = None
    unmeasured = [name for name, (verdict, _) in rows.items() if verdict not in ("met", "missed")]
    if not figures:
        failure = "no figures printed"
    elif unmeasured:
        failure = f"row {unmeasured[0]} {rows[unmeasured[0]][0]}"
    elif result.returncode != 0 and not any(verdict == "missed" for verdict, _ in rows.values()):
        failure = f"signoff exited {result.returncode}"
    print(f"{corner} {bench}: {failure or 'ran'} ({log})", flush=True)
    return {"figures": figures, "rows": rows, "failure": failure, "log": log}


def slack(value, low, high):
    return min(value - low if low is not None else float("inf"), high - value if high is not None else float("inf"))


def limits_text(low, high, unit):
    parts = [f"at least {low:g}"] if low is not None else []
    parts += [f"at most {high:g}"] if high is not None else []
    return f"{', '.join(parts)} {unit}"


def headroom_device(run):
    figures = min(run["figures"], key=lambda item: item[1].get("margin_mv", float("inf")))[1]
    devices = {key: value for key, value in figures.items() if key.endswith("_mv") and key != "margin_mv"}
    device = min(devices, key=devices.get)
    return device.removesuffix("_mv").upper(), devices[device]


def judge(run, bench, figure, row, spec):
    line = {"label": f"{bench}.{figure} ({row})",
            "limit": "", "worst": "", "where": "", "status": "", "short": None, "unit": ""}
    if run["failure"]:
        line["status"] = f"failed: {run['failure']}, see {run['log']}"
        return line

    # verdict of a row that signoff judged
    if row in run["rows"]:
        verdict, text = run["rows"][row]
        match = ROW_VALUE.match(text)
        if not match:
            line["status"] = f"failed: unread verdict, see {run['log']}"
            return line
        value, unit, limit, where = match.groups()
        low = re.search(rf"at least ({NUMBER})", limit)
        high = re.search(rf"at most ({NUMBER})", limit)
        line.update(limit=f"{limit} {unit}", worst=f"{float(value):.4g}", where=where.strip() or "vicm=0.9",
                    status=verdict, unit=unit)
        if verdict == "missed":
            line["short"] = -slack(float(value), low and float(low.group(1)), high and float(high.group(1)))
        if row == "headroom" and float(value) < HEADROOM_MV:
            device, margin = headroom_device(run)
            line["where"] += f", worst device {device} at {margin:.4g} mV"
        return line

    samples = [(where or "vicm=0.9", values[figure]) for where, values in run["figures"] if figure in values]
    if not samples:
        line["status"] = f"failed: no {figure} printed, see {run['log']}"
        return line

    # --samples 0 leaves out the rows with mismatch samples, so the nominal figure is compared here
    if "samples" in spec:
        low, high, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
        where, value = min(samples, key=lambda sample: slack(sample[1], low, high))
        missed = slack(value, low, high) < 0
        line.update(limit=limits_text(low, high, unit), worst=f"{value:.4g}", where=where,
                    status=("missed" if missed else "met") + " (nominal, no samples)", unit=unit)
        line["short"] = -slack(value, low, high) if missed else None
        return line

    line["status"] = f"failed: no row {row} printed, see {run['log']}"
    return line


def main():
    config = load(CONFIG)
    locked = {corner["name"] for corner in load(LOCKED)["corner"]}
    corners = [corner for corner in config["corner"] if corner["name"] not in locked]
    specs = {spec["name"]: spec for spec in config["spec"]}
    swept = {spec["figure"].split(".")[0] for spec in config["spec"] if "vicm" in spec.get("at", {})}

    # simulations
    jobs = [(corner["name"], bench) for corner in corners for bench in BENCHES]
    for name, _ in jobs:
        (ROOT / "build" / "crossings" / name).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = dict(zip(jobs, pool.map(lambda job: simulate(*job, job[1] not in swept), jobs)))
    results = {corner["name"]: [judge(runs[corner["name"], bench], bench, figure, row, specs.get(row, {}))
                                for bench, figure, row in ENTRIES] for corner in corners}
    problems = [(name, line) for name, lines in results.items() for line in lines
                if not line["status"].startswith("met")]

    # page
    commit = commit_label()
    text = ["Crossing corners", "================", ""]
    text += paragraph(f"This page is generated by scripts/crossings.py through ``make crossings`` "
                      f"(last run on {datetime.date.today()} at commit {commit}). Rerun it rather than "
                      "editing the page.")
    text += paragraph("The locked corners put process, supply and temperature together in the usual way "
                      "(slow parts hot or cold at low supply, fast parts cold at high supply). Here we run "
                      "the sign-off benches (all but thd) once at the crossings that the specification's ranges also "
                      "allow, where a block can stop working without any locked corner showing it. The benches "
                      "around eupnea_drive (step, loop, aol, idle, startup, noise) simulate the three drawn cells as "
                      "extracted, while headroom, cm1 and cm2 compose the core from its schematic leaves around the "
                      "extracted bias block and network. Every figure below comes from::")
    text += [f"   signoff sim {CONFIG} BENCH --corner CORNER --samples 0", ""]
    text += paragraph(f"with ``--at vicm=0.85,0.95`` added for {', '.join(sorted(set(BENCHES) - swept))}, "
                      "whose rows name no source common mode of their own. The script reads the figures and "
                      "the row verdicts that signoff prints, and a run that fails or prints no figure is "
                      "listed as a failure.")
    text += paragraph("A few figures need a word. The noise row sets 125 C, so noise runs hot at the cold "
                      "crossings too. iq_output needs 30 mismatch samples, which ``--samples 0`` leaves out, "
                      "so the nominal iq_ua is compared with that row's limits here. supply_current is a "
                      "typical-corner row that we also apply at the crossings.")
    text += list_table(["Corner", "Process", "Supply", "Temperature", "Resistors and capacitors"],
                       [[corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C",
                         corner.get("res", "typical")] for corner in corners])

    text += ["", "Misses and failures", "-------------------", ""]
    if not problems:
        text.append("Every figure met its row at every crossing.")
    for name, line in problems:
        if line["short"] is None:
            text.append(f"- {name}, {line['label']}: {line['status']}")
        else:
            text.append(f"- {name}, {line['label']}: {line['worst']} {line['unit']} at {line['where']}, "
                        f"{line['status']} by {line['short']:.3g} {line['unit']} against {line['limit']}")

    for corner in corners:
        name = corner["name"]
        text += ["", name, "-" * len(name), ""]
        text += list_table(["Figure", "Limit", "Worst", "Where", "Status"],
                           [[line[key] for key in ("label", "limit", "worst", "where", "status")]
                            for line in results[name]], "26 20 10 24 20")

    OUTPUT.write_text("\n".join(text) + "\n")
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {len(problems)} misses or failures")
    for name, line in problems:
        print(f"  {name} {line['label']}: {line['worst']} {line['status']}")
    return 1 if any(line["status"].startswith("failed") for _, line in problems) else 0


if __name__ == "__main__":
    sys.exit(main())
