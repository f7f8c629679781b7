import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

from gds_cell import read_cell

RUNNER = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
RUNS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "check", "antenna")
SHAPES = ("polygon", "box", "edge", "edge-pair", "path")
POINT = re.compile(r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")
LOG_TAIL = 5


class CheckError(Exception):
    pass


# INPUTS
def runner_path(given):
    if given:
        path = given
    elif not os.environ.get("PDK_ROOT"):
        raise CheckError("PDK_ROOT is not set, so the kit's DRC runner cannot be found")
    else:
        path = os.path.join(os.environ["PDK_ROOT"], RUNNER)
    if not os.path.isfile(path):
        raise CheckError(f"no DRC runner {path}")
    return os.path.abspath(path)


# The run folder is emptied first, because a report left by an earlier run
# would otherwise be read as the result of a run that wrote none.
def run_folder(runs, name):
    if not name or name in (".", "..") or os.path.basename(name) != name:
        raise CheckError(f"'{name}' cannot name a run folder")
    folder = os.path.abspath(os.path.join(runs, name))
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    return folder


# RUN
def run_kit(runner, path, name, folder):
    command = [sys.executable, runner, f"--path={os.path.abspath(path)}", f"--topcell={name}",
               "--antenna_only", f"--run_dir={folder}"]
    log = os.path.join(folder, "runner.log")
    with open(log, "w") as output:
        status = subprocess.call(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                 stdin=subprocess.DEVNULL)
    reports = sorted(entry for entry in os.listdir(folder) if entry.endswith(".lyrdb"))
    return status, [os.path.join(folder, entry) for entry in reports], log


def log_tail(log):
    try:
        with open(log, errors="replace") as handle:
            lines = [line.rstrip() for line in handle if line.strip()]
    except OSError:
        return ""
    return "\n".join(lines[-LOG_TAIL:])


# REPORT
def marker_place(item, report):
    for value in item.findall("values/value"):
        text = (value.text or "").strip()
        kind = text.split(":")[0]
        if kind not in SHAPES:
            continue
        points = [(float(x), float(y)) for x, y in POINT.findall(text)]
        if not points:
            raise CheckError(f"{report}: cannot read the marker shape '{text}'")
        xs = [x for x, y in points]
        ys = [y for x, y in points]
        return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2
    raise CheckError(f"{report}: a marker holds no shape")


def read_report(report, name):
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise CheckError(f"cannot parse the report {report}: {error}")
    except OSError as error:
        raise CheckError(f"cannot read the report {report}: {error.strerror}")

    if root.tag != "report-database":
        raise CheckError(f"{report} is no KLayout report database")
    top = (root.findtext("top-cell") or "").strip()
    if top != name:
        raise CheckError(f"{report} is a report on cell '{top}', not {name}")
    rules = {(entry.findtext("name") or "").strip() for entry in root.iter("category")}
    if not any(rule.startswith("Ant.") for rule in rules):
        raise CheckError(f"{report} lists no antenna rule")
    items = root.find("items")
    if items is None:
        raise CheckError(f"{report} has no items section")

    markers = []
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in rules:
            raise CheckError(f"{report}: a marker names the rule '{rule}', which the report does not list")
        x, y = marker_place(item, report)
        where = f"{rule} at ({x:.3f}, {y:.3f})"
        cell = (item.findtext("cell") or "").strip()
        if cell and cell != name:
            where += f" in {cell}"
        markers.append(where)
    return markers


# CHECK
# The kit's runner exits 1 when its report holds a marker, and also when it
# fails before writing one, so a status of 1 counts as a verdict only next to
# a report with markers.
def check_cell(runner, runs, path, name):
    read_cell(path, name, CheckError)
    folder = run_folder(runs, name)
    status, reports, log = run_kit(runner, path, name, folder)
    if not reports:
        raise CheckError(f"the runner exited {status} and left no report in {folder}\n{log_tail(log)}".rstrip())

    markers = []
    for report in reports:
        markers += read_report(report, name)
    if status == 1 and not markers:
        raise CheckError(f"the runner exited 1 and its report holds no marker\n{log_tail(log)}".rstrip())
    if status not in (0, 1):
        raise CheckError(f"the runner exited {status}\n{log_tail(log)}".rstrip())
    return markers


def main():
    parser = argparse.ArgumentParser(prog="antenna.py", description="The kit's antenna rules on each cell.")
    parser.add_argument("cells", nargs="+", metavar="GDS CELL", help="a GDS file and the cell in it to check")
    parser.add_argument("--runner", help="DRC runner, the kit's run_drc.py by default")
    parser.add_argument("--runs", default=RUNS, help="folder for the run folders, build/check/antenna by default")
    arguments = parser.parse_args()
    if len(arguments.cells) % 2:
        parser.error("give a cell name after every GDS file")

    try:
        runner = runner_path(arguments.runner)
    except CheckError as error:
        sys.stderr.write(f"antenna: {error}\n")
        print("FAIL antenna: not run")
        return 2

    failed = []
    broken = False
    pairs = list(zip(arguments.cells[0::2], arguments.cells[1::2]))
    for path, name in pairs:
        try:
            markers = check_cell(runner, arguments.runs, path, name)
        except CheckError as error:
            sys.stderr.write(f"antenna: {error}\n")
            print(f"antenna {name} not checked", flush=True)
            failed.append(name)
            broken = True
            continue
        if markers:
            count = f"{len(markers)} marker" if len(markers) == 1 else f"{len(markers)} markers"
            print(f"antenna {name} {count}: {'; '.join(markers)}", flush=True)
            failed.append(name)
        else:
            print(f"antenna {name} clean", flush=True)

    if failed:
        print(f"FAIL antenna: {' '.join(failed)}")
        return 2 if broken else 1
    print(f"PASS antenna: {' '.join(name for path, name in pairs)} clean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
