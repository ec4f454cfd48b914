# ---------------------------------------------------------------------------
# logic.py  logic bench: reset test, crossings and the cases around the plant
# ---------------------------------------------------------------------------
"""Runs the Icarus reset test, the crossing check of the netlist and the cocotb cases
(LOGIC_WORKERS simulators at a time, two unless set), then prints the figures as
'name = value'. A crash of any part exits non-zero; a failed check counts in `failures`."""
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import time

from benches import crossings
from benches.spice import report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "logic")
SOURCES = ["decalock_logic.sv", "sequencer.sv", "cal.sv", "lock_detect.sv", "watchdog.sv",
           "regs.sv", "track.sv", "synchroniser.sv", "reset_sync.sv", "osc_count.sv"]
TOP = "decalock_logic"

# cocotb tests, a simulator a group, and the records they leave
GROUPS = [["reference_loss", "calibration_low", "calibration_fails", "calibration_typ",
           "calibration_narrow"],
          ["standby_sweep", "calibration_high", "calibration_bank_edge", "calibration_slow",
           "calibration_fast"]]
RECORDS = ["reference_loss", "calibration_781", "calibration_fails", "calibration_typ",
           "calibration_narrow", "standby_sweep", "calibration_818", "calibration_bank_edge",
           "calibration_slow", "calibration_fast"]
WORKERS = int(os.environ.get("LOGIC_WORKERS", "2"))    # simulators at once

# Cases that fail for a known reason: their failed checks print as listed misses and count
# in `listed_misses`, not in `failures`; a listed case that passes is printed as such.
LISTED_MISSES = {
    "calibration_slow": "the measured lock range at slow, 0.064 % at bank 10 and DAC 28, is about "
                        "six DAC codes, and the confirmation three codes either side of the middle "
                        "needs seven (design review R12 and R14)",
    "calibration_fast": "no measured injection curve at fast: the injection bench's prerun stops "
                        "on its settling check there (design review R17)",
}


class BenchError(RuntimeError):
    pass


def sources(root=ROOT):
    return [os.path.join(root, "rtl", name) for name in SOURCES]


def reset_test(root=ROOT, build=BUILD):
    """Unknown outputs after reset, from rtl/logic_reset_tb.sv."""
    os.makedirs(build, exist_ok=True)
    image = os.path.join(build, "logic_reset_tb.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image,
                               os.path.join(root, "rtl", "logic_reset_tb.sv")] + sources(root),
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("reset test does not compile:\n" + compiled.stderr)
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=600)
    found = dict(re.findall(r"^(unknown_outputs|checks) = (\d+)$", run.stdout, re.M))
    if run.returncode != 0 or len(found) != 2:
        raise BenchError("reset test stopped before its summary:\n" + run.stdout[-2000:])
    for line in run.stdout.splitlines():
        if line.startswith("unknown output"):
            print(line)
    return int(found["unknown_outputs"]), int(found["checks"])


def simulate(build=BUILD):
    """Builds the harness and runs the cocotb groups; returns the case records."""
    from cocotb_tools.runner import get_results, get_runner

    harness = os.path.join(ROOT, "rtl", "logic_harness.sv")
    simulation = os.path.join(build, "sim")
    get_runner("icarus").build(sources=[harness] + sources(), hdl_toplevel="logic_harness",
                 build_dir=simulation, timescale=("1ps", "1ps"), always=True,
                 log_file=os.path.join(build, "build.log"))

    crashes = []
    results = [os.path.join(build, "records%d.jsonl" % index) for index in range(len(GROUPS))]
    for path in results:
        if os.path.exists(path):
            os.remove(path)

    def group(index, names):
        folder = os.path.join(build, "group%d" % index)
        try:
            # a runner keeps state between calls: one for each simulator
            xml = get_runner("icarus").test(test_module="benches.logic_cases", hdl_toplevel="logic_harness",
                                            hdl_toplevel_lang="verilog",
                              testcase=names, build_dir=simulation, test_dir=folder,
                              extra_env={"LOGIC_RESULTS": results[index], "PYTHONPATH": ROOT},
                              log_file=os.path.join(build, "group%d.log" % index))
            # checks are recorded, not asserted: a failed cocotb test is a crash
            total, failed = get_results(xml)
            if total != len(names) or failed:
                crashes.append("group %d: %d of %d tests crashed (%s)"
                               % (index, failed, len(names), os.path.join(build, "group%d.log" % index)))
        except Exception as failure:
            crashes.append("group %d: %s" % (index, failure))

    if WORKERS < 1:
        raise BenchError("LOGIC_WORKERS must be at least 1")
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(lambda item: group(*item), enumerate(GROUPS)))
    if crashes:
        raise BenchError("; ".join(crashes))

    records = {}
    for path in results:
        if os.path.exists(path):
            with open(path) as handle:
                for line in handle:
                    record = json.loads(line)
                    records[record["case"]] = record
    return records


def figures(records, unknown_outputs, reset_checks, crossing_lines, listed=None):
    """Figures of the bench from the case records; a missing case fails once."""
    listed = LISTED_MISSES if listed is None else listed
    failures = 0
    misses = 0
    checks = 0
    freeze, deviation, cal_us = [], [], None
    for name in RECORDS:
        record = records.get(name)
        checks += 1
        if record is None:
            failures += 1
            print("FAIL %s: case left no record" % name)
            continue
        failed = [item for item in record["checks"] if not item["ok"]]
        checks += len(record["checks"])
        for item in failed:
            if name in listed:
                misses += 1
                print("MISS %s (listed: %s): %s %s" % (name, listed[name], item["name"], item["detail"]))
            else:
                failures += 1
                print("FAIL %s: %s %s" % (name, item["name"], item["detail"]))
        if name in listed and not failed:
            print("PASS %s, a listed miss: take it off the list" % name)
        freeze += record["figures"].get("freeze_ref_periods", [])
        deviation += record["figures"].get("freq_dev_pct", [])
        if name == "reference_loss":
            cal_us = record["figures"].get("cal_us")

    # reset test and crossings count as checks of their own
    checks += 2
    if unknown_outputs != 0:
        failures += 1
        print("FAIL reset: %d unknown outputs" % unknown_outputs)
    if crossing_lines:
        failures += 1
        for line in crossing_lines:
            print("FAIL crossing: %s" % line)

    result = {"failures": failures, "listed_misses": misses, "checks": checks + reset_checks,
              "unknown_outputs": unknown_outputs, "crossings": len(crossing_lines)}
    if len(freeze) != 4 or len(deviation) != 4:
        result["failures"] += 1
        print("FAIL reference loss: %d of 4 freeze times, %d of 4 frequencies"
              % (len(freeze), len(deviation)))
    if freeze:
        result["freeze_ref_periods"] = max(freeze)
    if deviation:
        result["freq_dev_pct"] = max(deviation)
    if cal_us is not None:
        result["cal_us"] = cal_us
    return result


def main():
    started = time.time()
    os.makedirs(BUILD, exist_ok=True)
    unknown_outputs, reset_checks = reset_test()
    crossing_lines = crossings.violations(crossings.netlist(sources(), TOP))
    records = simulate()
    for name in RECORDS:
        record = records.get(name)
        if record:
            for key, value in sorted(record["data"].items()):
                print("%s %s: %s" % (name, key, value))
    result = figures(records, unknown_outputs, reset_checks, crossing_lines)
    result["wall_s"] = time.time() - started
    report(result)


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        print("logic bench: %s" % failure, file=sys.stderr)
        sys.exit(1)
