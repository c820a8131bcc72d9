#!/usr/bin/env python3
import argparse
import csv
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lestap.toml"
LIMITS = "signoff/lestap.limits.toml"
TEMPLATE_CORNER = "ss_hot"
BENCHES = ["rl", "ctle", "sampler", "thdac", "tapdac", "bias", "taps", "interp", "op"]

# ---- CROSSED CORNERS
# Process, passives, temperature and rails at ends that the locked corners never combine.
CORNERS = {
    "ss_cold": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", temp=-20, vdd=1.14, vcc=2.375),
    "ff_hot_low": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", temp=110, vdd=1.14, vcc=2.375),
    "ss_bcs_hot": dict(process="ss", res="bcs", cap="bcs", hbt="wcs", temp=110, vdd=1.14, vcc=2.375),
    "ff_wcs_cold": dict(process="ff", res="wcs", cap="wcs", hbt="bcs", temp=-20, vdd=1.26, vcc=2.625),
    "ss_bcs_cold": dict(process="ss", res="bcs", cap="bcs", hbt="wcs", temp=-20, vdd=1.14, vcc=2.375),
    "ss_cold_high": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", temp=-20, vdd=1.26, vcc=2.625),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
FATAL = ("error:", "fatal", "simulation interrupted", "timestep too small", "could not find",
         "unknown subckt", "doanalyses")


class CornerError(RuntimeError):
    pass


# ---- LIMITS
def load_rows(root):
    """Rows of the locked limits file, then the project's own rows, keyed by figure."""
    rows = {}
    for path, source in ((root / LIMITS, "specification"), (root / CONFIG, "project")):
        if not path.is_file():
            raise CornerError(f"missing {path}")
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        for row in table.get("spec", []):
            if "min" not in row and "max" not in row:
                continue
            entry = dict(row, source=source)
            rows.setdefault(row["figure"], []).append(entry)
    return rows


def rows_for(bench, rows):
    """Rows that judge BENCH at a crossed corner: rows held at every corner, one per figure and limit."""
    chosen = {}
    for figure, entries in rows.items():
        if figure.partition(".")[0] != bench:
            continue
        for row in entries:
            if row.get("corners") or row.get("stretch"):
                continue
            key = (figure, row.get("min"), row.get("max"))
            chosen.setdefault(key, row)
    return list(chosen.values())


# ---- PARSING AND JUDGING
def parse_figures(text, names):
    """Every 'name = number' line; a line that starts with a judged name and holds no number is an error."""
    figures, problems = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
            continue
        words = line.split("=", 1)
        if len(words) == 2 and words[0].strip() in names:
            problems.append(f"line {number} unparsed: {line.strip()[:80]}")
    return figures, problems


def margin(value, row):
    """Distance inside the limit; negative outside it."""
    room = []
    if "min" in row:
        room.append(value - row["min"])
    if "max" in row:
        room.append(row["max"] - value)
    return min(room)


def judge(figures, problems, rows):
    """One verdict per row: the worst printed value against the row's limit."""
    verdicts = []
    for row in rows:
        name = row["figure"].partition(".")[2]
        values = figures.get(name, [])
        if not values:
            verdicts.append(dict(row=row, value=None, passed=False, note="; ".join(["figure not printed"] + problems)))
            continue
        worst = min(values, key=lambda value: margin(value, row))
        verdicts.append(dict(row=row, value=worst, passed=margin(worst, row) >= 0 and not problems,
                             note="; ".join(problems)))
    return verdicts


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


# ---- TEMPLATES FROM SIGNOFF
def descendants(pid):
    children, found = {}, []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            parent = int((entry / "stat").read_text().rsplit(")", 1)[1].split()[1])
        except (OSError, IndexError, ValueError):
            continue
        children.setdefault(parent, []).append(int(entry.name))
    stack = [pid]
    while stack:
        for child in children.get(stack.pop(), []):
            found.append(child)
            stack.append(child)
    return found


def environment_of(pid):
    try:
        raw = Path(f"/proc/{pid}/environ").read_bytes()
    except OSError:
        return None
    pairs = [item.split("=", 1) for item in raw.decode(errors="replace").split("\0") if "=" in item]
    return dict(pairs)


def stop(process):
    """Stop a process that was started here, and every process under it, which signoff may
    have put into process groups of their own."""
    pids = descendants(process.pid)
    for pid in [process.pid] + pids:
        try:
            os.kill(pid, signal.SIGTERM)
        except ProcessLookupError:
            pass
    process.wait()


def make_template(root, bench, signoff, wait=120):
    """Start signoff on BENCH at a locked corner, keep the run folder and the environment
    that its simulation is started with, then stop it before it simulates."""
    out = root / "build" / "crossed" / "template" / bench
    shutil.rmtree(out, ignore_errors=True)
    command = [signoff, "sim", CONFIG, bench, "--corner", TEMPLATE_CORNER, "--samples", "0", "--out", str(out)]
    out.parent.mkdir(parents=True, exist_ok=True)
    log = open(out.parent / f"{bench}.log", "w")
    process = subprocess.Popen(command, cwd=root, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
    folder = out / "spec" / bench / TEMPLATE_CORNER
    environment = None
    try:
        deadline = time.monotonic() + wait
        while time.monotonic() < deadline and environment is None:
            time.sleep(0.2)
            for pid in descendants(process.pid):
                found = environment_of(pid)
                if found and found.get("SPICE_USERINIT_DIR"):
                    environment = found
                    break
            if process.poll() is not None and environment is None:
                break
    finally:
        stop(process)
        log.close()
    if environment is None:
        raise CornerError(f"signoff started no simulation of {bench} within {wait} s (see {log.name})")
    commands = sorted(folder.glob("*.log.cmd"))
    if len(commands) != 1:
        raise CornerError(f"{folder} holds {len(commands)} command files, expected one")
    if not (folder / "cells.spice").is_file():
        raise CornerError(f"{folder} has no cells.spice")
    kind = "command" if commands[0].name == "command.log.cmd" else "deck"
    deck = "header.spice" if kind == "command" else "run.sp"
    if not (folder / deck).is_file():
        raise CornerError(f"{folder} holds no {kind} input")
    userinit = Path(environment["SPICE_USERINIT_DIR"])
    # Read into memory, so that a later call on the same bench can't change a run under way
    return dict(bench=bench, kind=kind, folder=folder, environment=environment,
                command=commands[0].read_text().strip(), log_name=commands[0].name[:-4],
                files={name: (folder / name).read_text() for name in ("cells.spice", deck)},
                userinit={path.name: path.read_text() for path in userinit.iterdir() if path.is_file()})


# ---- HEADERS
def header_lines(corner):
    settings = CORNERS[corner]
    process = settings["process"]
    return {
        "cornerMOSlv.lib": f"mos_{process}",
        "cornerMOShv.lib": f"mos_{process}",
        "cornerRES.lib": f"res_{settings['res']}",
        "cornerCAP.lib": f"cap_{settings['cap']}",
        "cornerHBT.lib": f"hbt_{settings['hbt']}",
        "cornerDIO.lib": f"dio_{process}",
    }


def rewrite_header(text, corner, kind):
    """The template's corner lines, changed to CORNER; every line that names the corner must be found."""
    settings = CORNERS[corner]
    sections = header_lines(corner)
    seen = {key: 0 for key in sections}
    seen.update(temp=0, vdd=0, vcc=0)
    lines = text.splitlines()
    if kind == "deck":
        title = (f"* run at {settings['process']}, {settings['vdd']} V, {settings['temp']} C, "
                 f"res {settings['res']}, cap {settings['cap']}, hbt {settings['hbt']}")
    else:
        title = f"* {corner}"
    if not lines or not lines[0].startswith("* "):
        raise CornerError("the template has no title line")
    lines[0] = title
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            library = Path(words[1]).name
            if library in sections:
                lines[index] = f"{words[0]} {words[1]} {sections[library]}"
                seen[library] += 1
        elif len(words) == 2 and words[0].lower() == ".temp":
            lines[index] = f".temp {settings['temp']}"
            seen["temp"] += 1
        elif line.startswith(".param vdd="):
            lines[index] = f".param vdd={settings['vdd']}"
            seen["vdd"] += 1
        elif line.startswith(".param vcc="):
            lines[index] = f".param vcc={settings['vcc']}"
            seen["vcc"] += 1
    missing = [key for key, count in seen.items() if count == 0]
    if missing:
        raise CornerError(f"the template names no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def corner_environment(template, corner, folder, userinit):
    settings = CORNERS[corner]
    old = str(template["folder"])
    environment = {key: value.replace(old, str(folder)) for key, value in template["environment"].items()}
    environment.update(SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=settings["process"], SIGNOFF_VDD=str(settings["vdd"]),
                       SIGNOFF_TEMP=str(settings["temp"]), SIGNOFF_RES=settings["res"], SIGNOFF_CAP=settings["cap"],
                       SIGNOFF_HBT=settings["hbt"], SIGNOFF_VCC=str(settings["vcc"]), SPICE_USERINIT_DIR=str(userinit))
    return environment


# ---- RUNS
def bench_minutes(root, bench):
    with open(root / CONFIG, "rb") as handle:
        table = tomllib.load(handle)
    for entry in table.get("bench", []):
        if entry["name"] == bench:
            return entry.get("minutes", 10)
    raise CornerError(f"{CONFIG} has no bench {bench}")


def prepare(root, template, corner):
    bench = template["bench"]
    folder = root / "build" / "crossed" / corner / bench
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name, text in template["files"].items():
        if name != "cells.spice":
            text = rewrite_header(text, corner, template["kind"])
        (folder / name).write_text(text.replace(str(template["folder"]), str(folder)))
    userinit = folder.parent / f"{bench}.spiceinit"
    shutil.rmtree(userinit, ignore_errors=True)
    userinit.mkdir()
    for name, text in template["userinit"].items():
        (userinit / name).write_text(text)
    command = template["command"].replace(str(template["folder"]), str(folder))
    environment = corner_environment(template, corner, folder, userinit)
    settings = [f"{key}={value}" for key, value in sorted(environment.items())
                if key.startswith("SIGNOFF_") or key == "SPICE_USERINIT_DIR"]
    (folder / "signoff.env").write_text("\n".join(settings + [f"command: {command}"]) + "\n")
    return folder, command, environment


def verdicts_from_log(bench, text, rows, error):
    judged = rows_for(bench, rows)
    names = {row["figure"].partition(".")[2] for row in judged}
    if error is None:
        fatal = next((line for line in text.splitlines() if any(word in line.lower() for word in FATAL)), None)
        if fatal:
            error = f"simulator: {fatal.strip()[:100]}"
    figures, problems = parse_figures(text, names)
    verdicts = judge(figures, problems, judged)
    if error:
        for verdict in verdicts:
            verdict["passed"] = False
    return verdicts, error


def judge_folder(root, bench, corner, rows):
    folder = root / "build" / "crossed" / corner / bench
    logs = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
    if len(logs) != 1:
        return dict(bench=bench, corner=corner, verdicts=[], error=f"no single log in {folder}", folder=folder,
                    seconds=0)
    status = folder / "exit.status"
    error = None
    if not status.is_file():
        error = "no exit status recorded"
    elif status.read_text().strip() != "0":
        error = f"exit status {status.read_text().strip()}"
    verdicts, error = verdicts_from_log(bench, logs[0].read_text(errors="replace"), rows, error)
    return dict(bench=bench, corner=corner, verdicts=verdicts, error=error, folder=folder, seconds=0)


def run_one(root, template, corner, rows):
    bench = template["bench"]
    try:
        folder, command, environment = prepare(root, template, corner)
    except (CornerError, OSError) as problem:
        return dict(bench=bench, corner=corner, verdicts=[], error=str(problem), folder=None, seconds=0)
    log_path = folder / template["log_name"]
    limit = 2 * 60 * bench_minutes(root, bench)
    start = time.monotonic()
    error = None
    with open(log_path, "w") as log:
        process = subprocess.Popen(["bash", "-c", command], cwd=root, env=environment, stdout=log,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            stop(process)
            status, error = None, f"stopped after {limit} s"
    seconds = time.monotonic() - start
    (folder / "exit.status").write_text(f"{'timeout' if status is None else status}\n")
    text = log_path.read_text(errors="replace")
    if error is None and status != 0:
        error = f"exit status {status}"
    verdicts, error = verdicts_from_log(bench, text, rows, error)
    return dict(bench=bench, corner=corner, verdicts=verdicts, error=error, folder=folder, seconds=seconds)


# ---- TABLE
def value_text(value):
    return "none" if value is None else f"{value:.4g}"


def write_table(root, results):
    out = root / "build" / "crossed"
    lines = ["| Bench | Corner | Row | Figure | Value | Limit | Verdict |", "|---|---|---|---|---|---|---|"]
    records = []
    for result in results:
        if result["error"] and not result["verdicts"]:
            lines.append(f"| {result['bench']} | {result['corner']} | | | | | FAIL: {result['error']} |")
            records.append([result["bench"], result["corner"], "", "", "", "", "FAIL", result["error"]])
            continue
        for verdict in result["verdicts"]:
            row = verdict["row"]
            reasons = [text for text in (result["error"], verdict["note"]) if text]
            status = "pass" if verdict["passed"] else "FAIL"
            shown = status + (f": {'; '.join(reasons)}" if reasons else "")
            lines.append(f"| {result['bench']} | {result['corner']} | {row['name']} | {row['figure']} | "
                         f"{value_text(verdict['value'])} | {limit_text(row)} | {shown} |")
            records.append([result["bench"], result["corner"], row["name"], row["figure"],
                            "" if verdict["value"] is None else repr(verdict["value"]), limit_text(row), status,
                            "; ".join(reasons)])
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text("\n".join(lines) + "\n")
    with open(out / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "row", "figure", "value", "limit", "verdict", "reason"])
        writer.writerows(records)
    return "\n".join(lines)


def failed(result):
    return bool(result["error"]) or not result["verdicts"] or any(not verdict["passed"] for verdict in result["verdicts"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block benches at the crossed corners, outside CI")
    parser.add_argument("--benches", default=" ".join(BENCHES))
    parser.add_argument("--corners", default=" ".join(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    parser.add_argument("--judge", action="store_true", help="judge the logs of finished runs again, run nothing")
    options = parser.parse_args(argv)
    benches = options.benches.replace(",", " ").split()
    corners = options.corners.replace(",", " ").split()
    unknown = [name for name in benches if name not in BENCHES] + [name for name in corners if name not in CORNERS]
    if unknown or not benches or not corners:
        parser.error(f"unknown or missing bench or corner: {' '.join(unknown) or 'none given'}")
    benches = [name for name in BENCHES if name in benches]

    rows = load_rows(ROOT)
    if options.judge:
        results = [judge_folder(ROOT, bench, corner, rows) for bench in benches for corner in corners]
        print(write_table(ROOT, results))
        return 1 if any(failed(result) for result in results) else 0

    templates, results = {}, []
    for bench in benches:
        try:
            templates[bench] = make_template(ROOT, bench, options.signoff)
        except (CornerError, OSError) as problem:
            for corner in corners:
                results.append(dict(bench=bench, corner=corner, verdicts=[], error=f"template: {problem}",
                                    folder=None, seconds=0))

    # Longest benches last, so that the short ones report first
    jobs = [(bench, corner) for bench in benches if bench in templates for corner in corners]
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        futures = [pool.submit(run_one, ROOT, templates[bench], corner, rows) for bench, corner in jobs]
        for future in futures:
            result = future.result()
            print(f"{result['bench']} {result['corner']}: {'FAIL' if failed(result) else 'pass'} "
                  f"({result['seconds']:.0f} s){' ' + result['error'] if result['error'] else ''}", flush=True)
            results.append(result)

    print(write_table(ROOT, results))
    return 1 if any(failed(result) for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
