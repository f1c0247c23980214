#!/usr/bin/env python3
# ==============================================================================
# crossings.py      shortest benches at the crossing corners
# ==============================================================================

import argparse
import datetime
import json
import math
import os
import re
import signal
import statistics
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "bench/crossings.toml"
LIMITS = ROOT / "signoff" / "cirhold.limits.toml"
BASE   = ROOT / "signoff" / "cirhold.toml"

sys.path.insert(0, str(ROOT / "bench"))
import access  # noqa: E402

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# name, bench, --at, samples, figures read from its logs

COLUMN_FIGURES = ["access_ns", "completion_margin_ns", "transistor_ns", "failures", "split_mv", "sense_margin_ns",
                  "precharge_margin_ns", "reset_margin_ns", "restore_slack_ns", "done_slack_ns", "overshoot_mv",
                  "wordline_release_ns"]

CASES = [
    ("column_fast",   "column",       "robust=0", 0,  COLUMN_FIGURES),
    ("column_robust", "column",       "robust=1", 0,  COLUMN_FIGURES),
    ("strike",        "strike",       None,       0,  ["qcrit_fc", "recovery_ns", "qcrit_6t_fc"]),
    ("write_time",    "write_time",   None,       0,
     ["write_held_1_ns", "write_held_0_ns", "write_held_ns", "pulse_min_1_ns", "pulse_min_0_ns", "pulse_min_ns"]),
    ("sense_offset",  "sense_offset", None,       10, ["offset_mv"]),
    ("leakage",       "leakage",      None,       0,  ["bit_na"]),
    ("rowdec",        "rowdec",       None,       0,  ["glitch_mv"]),
]

# The sequencer's clock-to-output is timed only at the CI corners. A crossing
# borrows the entry of the CI corner whose Liberty is nearest, and the slow
# one wherever no library of the crossing's supply is timed, so that the
# borrowed delay is never the shorter.
SEQUENCER_CORNER = {
    "ff_low_hot":       "ss_hot",
    "sf_cold":          "ss_cold",
    "sf_hot":           "ss_hot",
    "fs_cold":          "ss_cold",
    "ss_high_cold":     "ss_cold",
    "tt_passives_high": "tt",
    "tt_passives_low":  "tt",
}

STRETCH = {row["name"] for row in tomllib.loads(LIMITS.read_text())["spec"] if row.get("stretch")}

NO_SEQUENCER = "no clock-to-output delay for corner"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ROW    = re.compile(r"^row (\w+), ([^:]+): (.*)$")


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def crossings(config_path):
    """The corners that the crossings file adds to the included configuration."""
    data = tomllib.loads(Path(config_path).read_text())
    names = [corner["name"] for corner in data.get("corner", [])]
    if not names:
        raise ValueError(f"{config_path} names no crossing corner")
    missing = [name for name in names if name not in SEQUENCER_CORNER]
    if missing:
        raise ValueError(f"no sequencer corner for {', '.join(missing)}")
    return names


def access_limits():
    """The read rows' limits, stretch rows included, by robust setting."""
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    found = {0: [], 1: []}
    for row in rows:
        if row["figure"] == "column.access_ns":
            found[int(row["at"]["robust"])].append((row["name"], float(row["max"])))
    if not all(found.values()):
        raise ValueError("no read row for one of the two modes")
    return found


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------

def figures(text, names):
    """Each wanted name's last finite number printed as name = number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"{match[1]} = {match[2]} is no number") from None
        if not math.isfinite(value):
            raise ValueError(f"{match[1]} = {match[2]} is no number")
        found[match[1]] = value
    return found


def rows(text):
    """signoff's row lines as (row, status, detail)."""
    return [match.groups() for match in map(ROW.match, text.splitlines()) if match]


def offsets(values):
    """Mean, sigma and largest magnitude of the sampled offsets."""
    if len(values) < 2:
        raise ValueError(f"{len(values)} offset samples, at least 2 needed")
    return {"offset_mean_mv": statistics.fmean(values), "offset_sigma_mv": statistics.stdev(values),
            "offset_worst_mv": max(values, key=abs), "offset_samples": len(values)}


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def sequencer_terms(record, limits):
    """Access time and completion margin with the sequencer's delays.

    The post adds them only at the CI corners, so a crossing borrows the
    tables' entries of its nearest CI corner and says so.
    """
    found = record["figures"]
    borrowed = SEQUENCER_CORNER[record["corner"]]
    if "access_ns" not in found and "transistor_ns" in found:
        sequencer = access.clock_to_output((ROOT / access.TABLE).read_text(), borrowed)
        found["access_ns"] = round(found["transistor_ns"] + sequencer, 4)
        record["sequencer"] = f"clock-to-output {sequencer:.3f} ns of {borrowed}"
    if "completion_margin_ns" not in found and "restore_slack_ns" in found and "done_slack_ns" in found:
        sequencer = access.clock_to_output((ROOT / access.TABLE).read_text(), borrowed)
        write = access.clock_to_output((ROOT / access.WRITE_TABLE).read_text(), borrowed)
        clear = access.clock_to_output((ROOT / access.CLEAR_TABLE).read_text(), borrowed)
        margin = access.margin_after(found["restore_slack_ns"], found["done_slack_ns"], sequencer, write, clear)
        found["completion_margin_ns"] = round(margin, 4)
        if "wordline_release_ns" in found:
            found["wordline_release_margin_ns"] = round(found["wordline_release_ns"] - clear, 4)
        record["sequencer"] = (f"clock-to-output {sequencer:.3f} ns, write-to-output {write:.3f} ns and "
                               f"clear-to-output {clear:.3f} ns of {borrowed}")
    if "access_ns" in found:
        robust = int(float(record["command"].split("--at robust=")[1].split()[0]))
        record["access_checks"] = [(row, limit, found["access_ns"] <= limit) for row, limit in limits[robust]]


def command_of(corner, case, out):
    name, bench, at, samples, _ = case
    command = ["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner]
    if at:
        command += ["--at", at]
    command += ["--samples", str(samples), "--out", str(out)]
    return command


def run(command, limit_s, log_path):
    """Exit code, CPU seconds of the whole process tree and whether it timed out."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        start = time.monotonic()
        timed_out = False
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if not timed_out and time.monotonic() - start > limit_s:
                os.killpg(process.pid, signal.SIGKILL)
                timed_out = True
            time.sleep(1)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, timed_out


def bench_minutes(bench):
    for entry in tomllib.loads(BASE.read_text())["bench"]:
        if entry["name"] == bench:
            return entry["minutes"]
    raise ValueError(f"no bench {bench} in {BASE.name}")


def patience():
    return tomllib.loads((ROOT / CONFIG).read_text()).get("patience", 1)


def one(corner, case, folder, limits):
    name, bench, at, samples, wanted = case
    out = folder / corner / name
    out.parent.mkdir(parents=True, exist_ok=True)
    command = command_of(corner, case, out.relative_to(ROOT) if out.is_relative_to(ROOT) else out)
    limit_s = 60 * (bench_minutes(bench) * patience() * max(samples, 1) + 5)
    record = {"corner": corner, "case": name, "command": " ".join(command),
              "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    log_path = folder / corner / f"{name}.log"
    started = time.monotonic()
    code, cpu, timed_out = run(command, limit_s, log_path)
    record.update(exit=code, cpu_s=round(cpu, 1), wall_s=round(time.monotonic() - started, 1))
    record.update(timed_out=timed_out, limit_minutes=round(limit_s / 60))
    read_results(record, limits)
    return record


def read_results(record, limits):
    """Rows, figures and status of one finished run, from its logs."""
    case = next(case for case in CASES if case[0] == record["case"])
    name, bench, at, samples, wanted = case
    out = ROOT / record["command"].split("--out ")[1].split()[0]
    text = (out.parent / f"{name}.log").read_text()
    record["rows"] = rows(text)
    problems = [line for line in text.splitlines()
                if re.search(r"exited with|timed out|time-out|failed|error", line, re.I)
                and not line.startswith("row ")]

    logs = [path for log in ("run.log", "post.log", "command.log")
            for path in sorted((out / "spec" / bench).glob(f"*/{log}"))]
    found = {}
    sampled = []
    try:
        for path in logs:
            values = figures(path.read_text(errors="replace"), wanted + ["access_ns"])
            if "offset_mv" in values:
                sampled.append(values["offset_mv"])
            found.update(values)
        if bench == "sense_offset":
            found.pop("offset_mv", None)
            if sampled:
                found.update(offsets(sampled))
    except ValueError as error:
        problems.append(str(error))

    record["figures"] = found
    record.pop("sequencer", None)
    record.pop("access_checks", None)
    if bench == "column":
        sequencer_terms(record, limits)
    missing = [figure for figure in wanted if figure not in found and figure != "offset_mv"
               and figure not in ("overshoot_mv", "completion_margin_ns")]
    if bench == "sense_offset" and "offset_sigma_mv" not in found:
        missing.append("offset_mv")
    record["missing"] = missing
    record["problems"] = problems[:6]
    record["status"] = status_of(record)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def explained(text, record):
    """A line about the post's missing clock-to-output, replaced by a borrowed one."""
    return bool(record.get("sequencer")) and NO_SEQUENCER in text


def status_of(record):
    if record["timed_out"]:
        return f"timed out after {record['limit_minutes']} minutes"
    if record["exit"] != 0 and not (record["problems"]
                                    and all(explained(line, record) for line in record["problems"])):
        return f"signoff exited with {record['exit']}"
    if record["missing"]:
        return "no value for " + ", ".join(record["missing"])
    return "ran"


def verdicts(record):
    """Misses and failures of one record, as plain phrases."""
    found = []
    causes = [problem.strip() for problem in record["problems"] if not explained(problem, record)]
    if record["status"] != "ran":
        found.append(record["status"])
    found += causes[:1]
    for row, status, detail in record["rows"]:
        if explained(detail, record) or (status == "not measured" and record["status"] != "ran"):
            continue
        if row not in STRETCH and not status.startswith(("met", "measured")):
            found.append(f"row {row} {status}: {detail}")
    for row, limit, met in record.get("access_checks", []):
        if row not in STRETCH and not met:
            found.append(f"row {row} missed: access_ns {record['figures']['access_ns']:.3f} over {limit} ns")
    values = record["figures"]
    if values.get("failures", 0) > 0:
        found.append(f"{values['failures']:.0f} read or write failures")
    for key in ("sense_margin_ns", "precharge_margin_ns", "reset_margin_ns", "restore_slack_ns", "done_slack_ns",
                "completion_margin_ns", "wordline_release_margin_ns"):
        if key in values and values[key] < 0:
            found.append(f"{key} = {values[key]:.3f}, negative")
    return found


def shown(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.4g}"


def table(records, head, dirty):
    lines = [f"Run at commit {head}, netlist/ {'with' if dirty else 'without'} uncommitted changes.", ""]
    for record in records:
        values = ", ".join(f"{key} = {shown(value)}" for key, value in record["figures"].items())
        lines.append(f"{record['corner']} {record['case']}: {record['status']} "
                     f"({record['date']}, {record['cpu_s']} s CPU)")
        lines.append(f"    command: {record['command']}")
        if values:
            lines.append(f"    figures: {values}")
        if record.get("sequencer"):
            lines.append(f"    borrowed: {record['sequencer']}")
        for row, status, detail in record["rows"]:
            if not explained(detail, record):
                lines.append(f"    row {row}, {status}: {detail}")
        for verdict in verdicts(record):
            lines.append(f"    MISS: {verdict}")
    return "\n".join(lines) + "\n"


def brief(text):
    """A verdict cut to its first clause, for the document's table."""
    for marker in ("; see ", ", Simulation interrupted", ".: .ic", " and 1"):
        text = text.split(marker)[0]
    return text if len(text) <= 160 else text[:157] + "..."


def rst_table(records):
    """The results as a reStructuredText list table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for heading in ("Crossing", "Case", "Command", "Started", "CPU (s)", "Figures", "Rows"):
        lines.append(f"   {'*' if heading == 'Crossing' else ' '} - {heading}")
    for record in records:
        values = ", ".join(f"{key} {shown(value)}" for key, value in record["figures"].items()
                           if key not in ("offset_samples",))
        if record.get("sequencer"):
            values += f" (sequencer: {record['sequencer']})"
        judged = [f"{row} {status.split(' on ')[0]}" for row, status, detail in record["rows"]
                  if not explained(detail, record) and status.startswith(("met", "measured"))]
        for row, limit, met in record.get("access_checks", []):
            stretch = " (stretch)" if row in STRETCH else ""
            judged.append(f"{row} {'met' if met else 'missed'} with the borrowed delay{stretch}")
        judged += [f"{row} {status.split(' on ')[0]} (stretch)" for row, status, detail in record["rows"]
                   if row in STRETCH and not explained(detail, record)
                   and not status.startswith(("met", "measured"))]
        judged += ["MISS: " + brief(verdict) for verdict in verdicts(record)]
        case = record["case"] + (f" ({record['note']})" if record.get("note") else "")
        cells = [record["corner"], case, f"``{record['command']}``", record["date"],
                 f"{record['cpu_s']:.0f}", values or "none", "; ".join(judged) or "no row"]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


COLUMN_SUMMARY = ["access_ns", "failures", "split_mv", "sense_margin_ns", "precharge_margin_ns",
                  "reset_margin_ns", "completion_margin_ns", "wordline_release_margin_ns", "overshoot_mv"]
CELL_SUMMARY = [("strike", "qcrit_fc"), ("strike", "recovery_ns"), ("strike", "qcrit_6t_fc"),
                ("write_time", "write_held_ns"), ("write_time", "pulse_min_ns"),
                ("sense_offset", "offset_sigma_mv"), ("leakage", "bit_na"), ("rowdec", "glitch_mv")]


def grid(headings, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headings] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def summary_tables(records):
    """Key figures by crossing; a case that gave none shows its status."""
    latest = {}
    for record in records:
        if record["figures"] or (record["corner"], record["case"]) not in latest:
            latest[record["corner"], record["case"]] = record
    corners = list(dict.fromkeys(record["corner"] for record in records))

    def cell(record, key):
        if record is None:
            return "not run"
        if key in record["figures"]:
            return shown(record["figures"][key])
        return "no value" if record["status"] == "ran" else record["status"]

    column_rows = []
    for corner in corners:
        for case, mode in (("column_fast", "fast"), ("column_robust", "robust")):
            record = latest.get((corner, case))
            column_rows.append([corner, mode] + [cell(record, key) for key in COLUMN_SUMMARY])
    cell_rows = [[corner] + [cell(latest.get((corner, case)), key) for case, key in CELL_SUMMARY]
                 for corner in corners]
    return (grid(["Crossing", "Mode"] + COLUMN_SUMMARY, column_rows) + "\n"
            + grid(["Crossing"] + [key for _, key in CELL_SUMMARY], cell_rows))


def miss_list(records):
    """Each crossing's failures and missed rows, as a plain list."""
    lines = []
    for record in records:
        found = verdicts(record)
        if found:
            case = record["case"] + (f" ({record['note']})" if record.get("note") else "")
            lines.append(f"- {record['corner']}, {case}: " + "; ".join(brief(verdict) for verdict in found))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/runs/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", help="crossings, with commas between them")
    parser.add_argument("--cases", help="cases, with commas between them")
    parser.add_argument("--report", action="store_true", help="write the table again from results.json")
    options = parser.parse_args(arguments)

    folder = (ROOT / options.folder).resolve()
    if options.report:
        summary = json.loads((folder / "results.json").read_text())
        limits = access_limits()
        for record in summary["records"]:
            read_results(record, limits)
        (folder / "results.json").write_text(json.dumps(summary, indent=1) + "\n")
        text = table(summary["records"], summary["commit"], bool(summary["netlist_changes"]))
        (folder / "table.txt").write_text(text)
        (folder / "table.rst").write_text(summary_tables(summary["records"]) + "\n" + rst_table(summary["records"])
                                          + "\n" + miss_list(summary["records"]))
        print(text)
        return
    folder.mkdir(parents=True, exist_ok=True)
    corners = crossings(ROOT / CONFIG)
    if options.only:
        corners = [corner for corner in corners if corner in options.only.split(",")]
    cases = [case for case in CASES if not options.cases or case[0] in options.cases.split(",")]
    limits = access_limits()
    head = git("rev-parse", "--short", "HEAD").strip()
    changed = git("status", "--porcelain", "--", "netlist").splitlines()

    # column runs first, so the two slots finish together
    work = [(corner, case) for case in cases for corner in corners]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        records = list(pool.map(lambda item: one(item[0], item[1], folder, limits), work))
    records.sort(key=lambda record: (corners.index(record["corner"]),
                                     [case[0] for case in CASES].index(record["case"])))

    summary = {"commit": head, "netlist_changes": changed, "records": records,
               "cpu_s": round(sum(record["cpu_s"] for record in records), 1)}
    (folder / "results.json").write_text(json.dumps(summary, indent=1) + "\n")
    (folder / "table.txt").write_text(table(records, head, bool(changed)))
    (folder / "table.rst").write_text(summary_tables(records) + "\n" + rst_table(records) + "\n" + miss_list(records))
    print(table(records, head, bool(changed)))
    print(f"crossings: {len(records)} runs, {summary['cpu_s']} s of CPU in the simulations")
    misses = sum(1 for record in records if verdicts(record))
    print(f"crossings: {misses} of {len(records)} runs with a failure or a missed row")
    broken = [record for record in records if record["status"] != "ran"]
    if broken:
        print(f"crossings: {len(broken)} runs gave no result", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, KeyError, subprocess.CalledProcessError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
