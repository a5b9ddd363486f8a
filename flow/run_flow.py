#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_flow.py   trim register through OpenROAD-flow-scripts
# ---------------------------------------------------------------------------

import json
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sutter import logic_bench  # noqa: E402

CONFIG    = ROOT / "flow" / "config.mk"
DESIGN    = "sutter_trim_register"
CORNERS   = ("slow", "fast")
LIMITS    = ("max_slew", "max_cap", "max_fanout")
CORES     = 2
TIMEOUT_S = 900

NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"^corner (\w+) setup ({NUMBER}) hold ({NUMBER})$")

# One corner in each session, so that no clock latency mixes the two.
STA_TCL = """\
set corner $::env(STA_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) { read_liberty $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set report $::env(REPORTS_DIR)/sta_$corner.rpt
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded >> $report
puts "corner $corner setup [worst_slack -max] hold [worst_slack -min]"
"""


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} is not a number: {value!r}")
    return value


def parse_count(text, name):
    if not re.fullmatch(r"\s*\d+\s*", text):
        raise FlowError(f"{name} holds no count: {text.strip()[:60]!r}")
    return int(text)


def parse_slacks(text):
    """{corner: (setup, hold)} in ns, from the STA sessions' corner lines."""
    slacks = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if match:
            corner, setup, hold = match.groups()
            slacks[corner] = (float(setup), float(hold))
    for corner in CORNERS:
        if corner not in slacks:
            raise FlowError(f"no slack line for the {corner} corner")
        # OpenSTA gives a huge slack where nothing is constrained.
        if max(abs(value) for value in slacks[corner]) > 1e3:
            raise FlowError(f"no constrained path at the {corner} corner")
    return slacks


def figures(route, final, drc_count, slacks):
    # Routing DRC left by the detailed router, antenna nets left after its
    # repair, slew, load and fanout limits broken in the final report, and the
    # KLayout deck's markers on the final GDS
    violations = (metric(route, "detailedroute__route__drc_errors")
                  + metric(route, "detailedroute__antenna__violating__nets")
                  + sum(metric(final, f"finish__timing__drv__{limit}") for limit in LIMITS)
                  + drc_count)

    # The flow's standard-cell count leaves fill out. Tap cells are taken out here.
    taps = metric(final, "finish__design__instance__count__class:tap_cell")
    tap_area = metric(final, "finish__design__instance__area__class:tap_cell")
    cells = metric(final, "finish__design__instance__count__stdcell") - taps
    area = metric(final, "finish__design__instance__area__stdcell") - tap_area

    values = {"violations": violations}
    for corner in CORNERS:
        setup, hold = slacks[corner]
        values[f"slack_{corner}_ns"] = min(setup, hold)
        values[f"setup_{corner}_ns"] = setup
        values[f"hold_{corner}_ns"] = hold
    values["cells"] = cells
    values["area_um2"] = area
    values["core_area_um2"] = metric(final, "finish__design__core__area")
    values["die_area_um2"] = metric(final, "finish__design__die__area")
    return values


def format_value(value):
    return str(value) if isinstance(value, int) else f"{value:.3f}"


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

def make(work, log, targets, extra=None):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.environ.get("PDK_ROOT"):
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    # Yosys' abc hangs under a long TMPDIR, so it is given /tmp. The tools get
    # a home in the run folder, so no user setting of KLayout reaches the run.
    environment["TMPDIR"] = "/tmp"
    environment["HOME"] = str(work / "home")
    environment.update(extra or {})
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"make {' '.join(targets)} timed out after {TIMEOUT_S} s, see {log}")
    if status:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"make {' '.join(targets)} failed ({status}), see {log}:\n" + "\n".join(tail))


def read(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"can't read {path}: {error}")


def read_json(path):
    try:
        return json.loads(read(path))
    except ValueError as error:
        raise FlowError(f"can't parse {path}: {error}")


def run(work):
    for folder in ("results", "logs", "reports", "objects", "home"):
        shutil.rmtree(work / folder, ignore_errors=True)
    (work / "home").mkdir()
    logs = work / "logs" / "sky130hd" / DESIGN / "base"
    reports = work / "reports" / "sky130hd" / DESIGN / "base"

    make(work, work / "flow.log", ["finish", "drc"])

    script = work / "sta_corner.tcl"
    script.write_text(STA_TCL)
    text = ""
    for corner in CORNERS:
        log = work / f"sta_{corner}.log"
        make(work, log, ["run", f"RUN_SCRIPT={script}", f"RUN_LOG_NAME_STEM=sta_{corner}"],
             {"STA_CORNER": corner})
        text += read(log)

    # The count is grepped from the report database, so a database that
    # KLayout never wrote must not pass as zero markers.
    if "<report-database>" not in read(reports / "6_drc.lyrdb"):
        raise FlowError("the KLayout DRC wrote no report database")
    drc_count = parse_count(read(reports / "6_drc_count.rpt"), "6_drc_count.rpt")
    values = figures(read_json(logs / "5_2_route.json"), read_json(logs / "6_report.json"),
                     drc_count, parse_slacks(text))

    # the register's own testbenches on the routed netlist
    gate = work / "gate"
    gate.mkdir(exist_ok=True)
    netlist = work / "results" / "sky130hd" / DESIGN / "base" / "6_final.v"
    try:
        gate_values = logic_bench.gate_level(str(gate), str(netlist))
    except (logic_bench.LogicBenchError, subprocess.TimeoutExpired, OSError) as error:
        raise FlowError(f"gate-level testbenches: {error}")
    values["gate_checks"] = gate_values["checks"]
    values["gate_failures"] = gate_values["failures"]
    values["gate_reset_unknown"] = gate_values["reset_unknown"]
    return values


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        values = run(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {format_value(value)}")
    print(f"run_time_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
