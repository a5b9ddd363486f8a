# ---------------------------------------------------------------------------
# logic_bench.py   trim register's Icarus testbenches, summed figures
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "sutter_trim_register.sv")
RANDOM_BENCH = os.path.join(ROOT, "benches", "logic", "trim_register_tb.sv")
RESET_BENCH = os.path.join(ROOT, "benches", "logic", "trim_register_reset_tb.sv")

# The column's testbench runs one or two stages and the flow sixteen. Long
# chains take fewer random operations, because every check reads each bit.
BUILDS = [
    (1, 3000),
    (2, 3000),
    (16, 400),
]

TIME_LIMIT_S = 600
GATE_OPERATIONS = 400
PRINTED = re.compile(r"^(\w+) = (-?\d+)$")
CODE_PORT = re.compile(r"^\s*output\s*\[(\d+):0\]\s*CODE\s*;", re.MULTILINE)


class LogicBenchError(RuntimeError):
    pass


def figures(text, names):
    """Each name's one printed value; a missing or repeated name is an error."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise LogicBenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicBenchError("not printed: " + ", ".join(missing))
    return found


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicBenchError(f"{command[0]} exited {result.returncode}: {result.stderr.strip()[-400:]}")
    return result.stdout


def simulate(folder, sources, bench, top, channels, names, extra=()):
    build = f"{top}_{channels}"
    parameters = ["-P", f"{top}.CHANNELS={channels}"] + list(extra)
    # Icarus runs in the run folder, so relative paths are taken from here.
    files = [os.path.abspath(path) for path in [*sources, bench]]
    run(["iverilog", "-g2012", "-o", build + ".vvp"] + parameters + files, folder, build + ".compile.log")
    output = run(["vvp", "-n", build + ".vvp"], folder, build + ".log")
    return figures(output, names)


def both_benches(folder, sources, channels, operations, extra=()):
    """Failed checks and unknown outputs after reset of one build."""
    random_run = simulate(folder, sources, RANDOM_BENCH, "trim_register_tb", channels,
                          ["channels", "checks", "failures"],
                          ["-P", f"trim_register_tb.OPERATIONS={operations}", *extra])
    reset_run = simulate(folder, sources, RESET_BENCH, "trim_register_reset_tb", channels,
                         ["channels", "outputs", "reset_unknown"], extra)
    if random_run["checks"] == 0:
        raise LogicBenchError(f"{channels} channels: no check made")
    print(f"channels {channels}: {random_run['checks']} checks, {random_run['failures']} failed, "
          f"{reset_run['reset_unknown']} of {reset_run['outputs']} outputs unknown after reset")
    return {"checks": random_run["checks"], "failures": random_run["failures"],
            "reset_unknown": reset_run["reset_unknown"]}


def netlist_channels(text):
    """Stages of a netlist, from the width of its CODE port."""
    match = CODE_PORT.search(text)
    if not match or (int(match.group(1)) + 1) % 6:
        raise LogicBenchError("the netlist declares no CODE port of whole six-bit stages")
    return (int(match.group(1)) + 1) // 6


def gate_level(folder, netlist):
    """Both testbenches on a synthesised or routed netlist of the kit's cells.

    The testbenches take the netlist's own chain length, because Icarus
    would only warn of a port of another width and check fewer bits. The
    cells' functional models come with unit delays of 0.1 ns, so no register
    samples its own clock edge's output.
    """
    models = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    sources = [os.path.join(models, "primitives.v"), os.path.join(models, "sky130_fd_sc_hd.v"), netlist]
    for source in sources:
        if not os.path.isfile(source):
            raise LogicBenchError(f"missing {source}")
    with open(netlist, errors="replace") as handle:
        channels = netlist_channels(handle.read())
    defines = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-DGATE_LEVEL"]
    return both_benches(folder, sources, channels, GATE_OPERATIONS, defines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=RTL)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic")))
    parser.add_argument("--channels", type=int, action="append", help="one build only (repeatable)")
    args = parser.parse_args(argv)
    builds = [build for build in BUILDS if not args.channels or build[0] in args.channels]
    if not builds:
        print("logic bench error: no build has those channels", file=sys.stderr)
        return 1
    os.makedirs(args.folder, exist_ok=True)

    totals = {"checks": 0, "failures": 0, "reset_unknown": 0}
    try:
        for channels, operations in builds:
            figures_of_build = both_benches(args.folder, [args.rtl], channels, operations)
            for name in totals:
                totals[name] += figures_of_build[name]
    except (LogicBenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
