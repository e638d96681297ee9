"""Logic bench: cocotb cases around the model, and the reset test, in Icarus"""

import argparse
import json
import os
import shutil
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ilcm.spice import cpu_minutes  # noqa: E402
MODULE = "benches.logic.cases"
# figures that the cases report for rows, each printed as its worst value
FIGURES = ["hop_edge_dev_pp_ps"]


def fail(message):
    print(f"logic bench cannot run: {message}", file=sys.stderr, flush=True)
    return 1


def expected_cases():
    """Names of the cases that the case module defines."""
    text = (Path(__file__).parent / "cases.py").read_text()
    names = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("async def ") and index and lines[index - 1].startswith("@cocotb."):
            names.append(line.split()[2].split("(")[0])
    return names


def read_results(path):
    """(name, failure message or None) of every test case in a JUnit file."""
    tree = ElementTree.parse(path)
    results = []
    for case in tree.iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        message = None
        if failure is not None:
            message = (failure.get("message") or failure.text or "failed").strip()
        results.append((case.get("name"), message))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--case", help="run only the cases whose names contain this")
    options = parser.parse_args()
    folder = options.folder.resolve()

    # tools
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            return fail(f"{tool} is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        return fail(f"cocotb is not installed ({error})")

    # build the logic
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        return fail("no SystemVerilog sources in rtl/")
    print(f"building {len(sources)} sources with Icarus", flush=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="ilcm_ctrl", build_dir=folder / "icarus",
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    except Exception as error:
        print((folder / "build.log").read_text()[-3000:] if (folder / "build.log").exists() else "",
              file=sys.stderr)
        return fail(f"Icarus build failed ({error})")

    # run the cases
    figures = folder / "figures.jsonl"
    figures.unlink(missing_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    print("running the cases", flush=True)
    started = time.time()
    try:
        runner.test(test_module=MODULE, hdl_toplevel="ilcm_ctrl", build_dir=folder / "icarus",
                    test_dir=folder, results_xml=str(results), log_file=folder / "run.log",
                    extra_env={"ILCM_LOGIC_FIGURES": str(figures)},
                    test_filter=options.case)
    except Exception as error:
        return fail(f"the simulation did not finish ({error}), see {folder / 'run.log'}")
    if not results.exists():
        return fail(f"no results from the simulation, see {folder / 'run.log'}")
    try:
        cases = read_results(results)
    except ElementTree.ParseError as error:
        return fail(f"unreadable results {results}: {error}")
    print(f"ran {len(cases)} cases in {time.time() - started:.0f} s", flush=True)

    # every case must have run
    if not options.case:
        ran = {name.split("/")[0] for name, _ in cases}
        missing = [name for name in expected_cases() if name not in ran]
        if missing:
            return fail(f"cases missing from the results: {', '.join(missing)}")

    # report
    notes, values = {}, {}
    if figures.exists():
        for line in figures.read_text().splitlines():
            entry = json.loads(line)
            if "figure" in entry:
                values.setdefault(entry["figure"], []).append((entry["value"], entry["case"]))
            else:
                notes.setdefault(entry["case"], []).append(entry["text"])
    for name, message in cases:
        print(f"{'pass' if message is None else 'FAIL'} {name}")
        key = name.replace("/ratio=", "_")
        for text in notes.get(key, []):
            print(f"    {text}")
        if message:
            print(f"    {message}")
    failed = [name for name, message in cases if message is not None]
    print(f"{len(cases) - len(failed)} passed, {len(failed)} failed")
    for name in failed:
        print(f"failed case: {name}")
    print(f"failed_cases = {len(failed)}")
    for name in FIGURES:
        if name not in values:
            print(f"{name} not measured: no case reported it")
            continue
        value, case = max(values[name])
        print(f"{name} = {value:.2f}")
        print(f"    worst in case {case}")
    print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
