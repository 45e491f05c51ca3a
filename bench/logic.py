#!/usr/bin/env python3
# Logic bench
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
SOURCES = ["lorset_ctrl.sv", "registers.sv", "sequencer.sv", "freq_counter.sv", "band_search.sv",
           "lock_monitor.sv"]
CASES = ["lock_switched", "lock_constant", "lock_long", "search_fail_fast", "search_fail_slow", "relock",
         "handover_offset", "band_step", "mode_change", "registers", "manual"]
LOCK_CASES = {"lock_switched": "switched", "lock_constant": "constant"}


def fail(text):
    print(f"logic: {text}", flush=True)
    sys.exit(1)


def say(text):
    print(f"logic: {text}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner  # noqa: F401
    except ImportError:
        fail(f"cocotb is not installed for {sys.executable}; run make deps and use build/venv")


def run_cases(work, cases, parameters=None):
    """Run cocotb cases in one Icarus run; return {case: passed} and the figures the cases reported."""
    from cocotb_tools.runner import get_runner

    build = work / "cocotb"
    build.mkdir(parents=True, exist_ok=True)
    results = build / "results.xml"
    figures = build / "figures.jsonl"
    log = build / "cocotb.log"
    for stale in (results, figures):
        stale.unlink(missing_ok=True)

    # The runner hands sys.path to the simulator's Python, and lets the
    # environment override its own settings, so both are set here. The
    # project comes after PYTHONPATH, so that a model placed on it is used.
    for path in (str(ROOT), str(TESTS)):
        if path not in sys.path:
            sys.path.append(path)
    os.environ["LOGIC_REPORT"] = str(figures)
    os.environ["COCOTB_RANDOM_SEED"] = "1"
    if parameters:
        os.environ["LOGIC_PARAMETERS"] = str(Path(parameters).resolve())
    else:
        os.environ.pop("LOGIC_PARAMETERS", None)

    runner = get_runner("icarus")
    say(f"building the logic bench in {build}")
    runner.build(sources=[RTL / name for name in SOURCES] + [TESTS / "logic_tb.sv"], includes=[RTL],
                 hdl_toplevel="logic_tb", build_dir=build, always=True, timescale=("1ns", "1ps"),
                 log_file=build / "build.log")
    say(f"running {len(cases)} cases: {' '.join(cases)} (log in {log})")
    try:
        runner.test(test_module="logic_cases", hdl_toplevel="logic_tb", testcase=cases, build_dir=build,
                    test_dir=build, results_xml=str(results), log_file=log)
    except (RuntimeError, SystemExit) as error:
        fail(f"the cocotb run stopped ({error}); see {log}")

    if not results.is_file():
        fail(f"the cocotb run left no results; see {log}")
    outcome = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        name = case.get("name")
        outcome[name] = case.find("failure") is None and case.find("error") is None
    missing = [case for case in cases if case not in outcome]
    if missing:
        fail(f"cases did not run: {' '.join(missing)}; see {log}")

    reported = []
    if figures.is_file():
        reported = [json.loads(line) for line in figures.read_text().splitlines() if line.strip()]
    return outcome, reported, log


def run_reset(work):
    build = work / "reset"
    build.mkdir(parents=True, exist_ok=True)
    program = build / "reset.vvp"
    sources = [str(TESTS / "reset_tb.sv")] + [str(RTL / name) for name in SOURCES]
    say("compiling the reset test")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", f"-I{RTL}", "-s", "reset_tb",
                               "-o", str(program)] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        fail("the reset test does not compile:\n" + compiled.stdout + compiled.stderr)
    say("running the reset test")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=build)
    (build / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"the reset test stopped with code {run.returncode}; see {build / 'reset.log'}")
    for line in run.stdout.splitlines():
        if line.startswith("reset_tb: unknown output"):
            print(f"  {line}")
    found = re.findall(r"^reset_unknowns = (\d+)$", run.stdout, re.MULTILINE)
    if len(found) != 1:
        fail(f"the reset test printed no count of unknown outputs; see {build / 'reset.log'}")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description="Run the logic bench.")
    parser.add_argument("--lock-time", metavar="PARAMETERS", help="lock both tail modes against these model "
                        "parameters and print the lock time of each")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    arguments = parser.parse_args()

    check_tools()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    if arguments.lock_time:
        sys.path.append(str(ROOT))
        from lorset.model import Parameters
        try:
            Parameters.load(arguments.lock_time)
        except ValueError as error:
            fail(f"the model parameters cannot be used: {error}")
        outcome, reported, log = run_cases(work, list(LOCK_CASES), arguments.lock_time)
        times = {entry["case"]: entry["lock_time_us"] for entry in reported if "lock_time_us" in entry}
        for case, mode in LOCK_CASES.items():
            if case not in times:
                fail(f"the {mode} tail gave no lock time, because its time error never stayed within 5 ps "
                     f"or its case stopped; see {log}")
        for case, mode in LOCK_CASES.items():
            if not outcome[case]:
                say(f"case {case} missed a check (listed in {log})")
            say(f"{mode} tail, reset to a time error under 5 ps")
            print(f"lock_time_us = {times[case]:.3f}", flush=True)
        say(f"{cpu_seconds():.1f} CPU seconds")
        return

    cases = arguments.case or CASES
    unknown = [case for case in cases if case not in CASES]
    if unknown:
        fail(f"no such case: {' '.join(unknown)}")
    outcome, reported, log = run_cases(work, cases)
    failed = [case for case in cases if not outcome[case]]
    for case in cases:
        say(f"case {case}: {'pass' if outcome[case] else 'FAIL'}")
    for entry in reported:
        if "lock_time_us" in entry:
            say(f"case {entry['case']} settled {entry['lock_time_us']:.2f} us after reset")
    if failed:
        say(f"failed cases, with their misses in {log}: {' '.join(failed)}")
    unknowns = run_reset(work)
    say(f"{cpu_seconds():.1f} CPU seconds")
    print(f"failures = {len(failed)}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
