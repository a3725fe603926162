"""Logic bench: the reset test of mr_ctrl, then every cocotb case around the loop model."""

import argparse
import importlib.util
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from mallard import spice

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCH = ROOT / "bench" / "logic"
TOP = "mr_ctrl"
TEST_MODULE = "test_ctrl"
SEED = 1


def build_root():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / "logic" if base else ROOT / "build" / "logic"


def sources():
    return sorted(RTL.glob("*.sv"))


def case_names():
    spec = importlib.util.spec_from_file_location("logic_cases", BENCH / "cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return list(module.CASES)


def reset_test(build):
    """reset_unknown from reset_tb, or None when it did not print one."""
    image = build / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb",
                               str(BENCH / "reset_tb.sv"), *map(str, sources())],
                              capture_output=True, text=True)
    if compiled.returncode:
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        return None
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    (build / "reset.log").write_text(ran.stdout + ran.stderr)
    found = re.search(r"^reset_unknown = (\d+)$", ran.stdout, re.MULTILINE)
    return int(found.group(1)) if found else None


def results(path):
    """Case name to whether it passed, from cocotb's results file."""
    passed = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failed = any(child.tag in ("failure", "error", "skipped") for child in case)
        passed[case.get("name")] = not failed
    return passed


def run_cases(build, selection, figures=None):
    from cocotb_tools.runner import get_runner

    checks_path = build / "checks.jsonl"
    checks_path.unlink(missing_ok=True)
    results_path = build / "results.xml"
    results_path.unlink(missing_ok=True)

    environment = dict(LOGIC_CHECKS=str(checks_path), OPENBLAS_NUM_THREADS="1",
                       PYTHONPATH=os.pathsep.join([str(ROOT), str(BENCH), os.environ.get("PYTHONPATH", "")]))
    if figures is not None:
        environment["LOGIC_FIGURES"] = str(figures)
    try:
        runner = get_runner("icarus")
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build / "sim", timescale=("1ps", "1fs"),
                     always=True, log_file=build / "build.log")
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=build / "sim", test_dir=BENCH,
                    results_xml=str(results_path), seed=SEED, extra_env=environment, testcase=selection,
                    log_file=build / "cases.log")
    except Exception as error:
        print(f"note: the cocotb run stopped: {error}")

    passed = results(results_path) if results_path.exists() else {}
    records = {}
    if checks_path.exists():
        for line in checks_path.read_text().splitlines():
            record = json.loads(line)
            records[record["case"]] = record
    return passed, records


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", help="run only these cases")
    args = parser.parse_args(argv)
    os.environ["OPENBLAS_NUM_THREADS"] = "1"

    build = build_root()
    build.mkdir(parents=True, exist_ok=True)

    unknown = reset_test(build)
    if unknown is not None:
        print(f"reset_unknown = {unknown}", flush=True)

    names = case_names()
    selection = [name for name in names if name in args.cases] if args.cases else names
    missing = sorted(set(args.cases) - set(names))
    if missing:
        raise SystemExit(f"no such case: {', '.join(missing)}")
    passed, records = run_cases(build, selection)

    failures, failing, broken = 0, [], []
    if unknown is None:
        broken.append("the reset test gave no reset_unknown")
    for name in selection:
        record = records.get(name)
        if name not in passed or record is None:
            failures += 1
            broken.append(f"{name} did not run to a result")
            continue
        count = len(record["failed"])
        if not passed[name]:
            count = max(count, 1)
        if count:
            failures += count
            failing.append(f"{name} failed {count} of {record['checks']} checks: " + "; ".join(record["failed"]))

    print(f"cases = {len(selection)}")
    print(f"failures = {failures}")
    for text in failing + broken:
        print(f"note: {text}")
    spice.note_bench_cpu()

    # A failed check is a figure; a test that could not run is a failed bench.
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
