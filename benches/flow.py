"""Flow bench: the logic through the OpenROAD flow, timed at the slow and fast corners"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ilcm.spice import cpu_minutes  # noqa: E402

DESIGN = "ilcm_ctrl"
PLATFORM = "sky130hd"
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
SDC = ROOT / "flow" / "ilcm_ctrl.sdc"

# Liberty of each corner, with power taken at the typical one
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95", "typical": "tt_025C_1v80"}

STAGE_LINE = re.compile(r"^(\d_(?:\d_)?\w+)\s+(\d+)\s+(\d+)(\s|$)")

# One corner is loaded a session, as in sign-off, so that no latency or
# slew of the other corner leaks into the paths.
STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
set ::clock_tree_built 1
source {sdc}
read_spef {spef}
puts "library [get_name [get_libs *]]"

# every driver with a load must be annotated
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set block [ord::get_db_block]
set unannotated 0
set loaded 0
foreach line [split $annotation "\\n"] {{
  set name [string trim $line]
  if {{$name == "" || [string match "Found*" $name]}} continue
  incr unannotated
  set iterm [$block findITerm $name]
  if {{$iterm == "NULL"}} {{ incr loaded; continue }}
  set net [$iterm getNet]
  if {{$net == "NULL"}} continue
  if {{[llength [$net getITerms]] + [llength [$net getBTerms]] > 1}} {{ incr loaded }}
}}
puts "unannotated_drivers $unannotated"
puts "unannotated_loaded_drivers $loaded"

# no unclocked register, unconstrained endpoint or loop
sta::redirect_string_begin
check_setup -verbose
set issues [string trim [sta::redirect_string_end]]
if {{$issues ne ""}} {{ puts $issues }}
puts "check_setup [expr {{$issues eq "" ? "clean" : "issues"}}]"

# slack and the worst paths
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
{power}
"""


class FlowError(RuntimeError):
    """A flow run or report that can't be used."""


def parse_sta(text, corner):
    """Setup and hold slack (ns) of one corner's OpenSTA session."""
    library = re.search(r"^library (\S+)$", text, re.MULTILINE)
    if library is None:
        raise FlowError(f"{corner}: no library line in the timing session")
    expected = f"sky130_fd_sc_hd__{CORNERS[corner]}"
    if library.group(1) != expected:
        raise FlowError(f"{corner}: the session loaded {library.group(1)}, not {expected}")

    loaded = re.search(r"^unannotated_loaded_drivers (\d+)$", text, re.MULTILINE)
    if loaded is None:
        raise FlowError(f"{corner}: no parasitic annotation count")
    if int(loaded.group(1)):
        raise FlowError(f"{corner}: {loaded.group(1)} loaded drivers have no parasitics from the SPEF")

    if not re.search(r"^check_setup clean$", text, re.MULTILINE):
        raise FlowError(f"{corner}: check_setup is not clean")

    slack = {}
    for check, role in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {check} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{corner}: expected one 'worst slack {check}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{corner}: unreadable {role} slack '{found[0]}'") from None
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{corner}: {role} slack {found[0]} means no constrained path")
        slack[role] = value
    return slack


def check_corner_order(slow, fast):
    """Every path is slower at the slow corner, so its setup slack must be the smaller."""
    if slow["setup"] >= fast["setup"]:
        raise FlowError(f"setup slack {slow['setup']} ns at slow is not below {fast['setup']} ns at fast: "
                        "the corners look swapped")


def parse_power(text):
    """Total power (W) from an OpenSTA power report."""
    lines = [line for line in text.splitlines() if line.startswith("Total ")]
    if len(lines) != 1:
        raise FlowError(f"expected one Total line in the power report, found {len(lines)}")
    fields = lines[0].split()
    if len(fields) < 5:
        raise FlowError(f"unreadable power line: {lines[0]}")
    try:
        internal, switching, leakage, total = (float(field) for field in fields[1:5])
    except ValueError:
        raise FlowError(f"unreadable power line: {lines[0]}") from None
    if total <= 0 or not math.isclose(total, internal + switching + leakage, rel_tol=1e-3):
        raise FlowError(f"power total {total} W is not the sum of its parts")
    return total


def last_metric(text, key):
    """Last value of a key in an ORFS metrics file, which repeats a key for each rerun of a step."""
    try:
        pairs = json.loads(text, object_pairs_hook=lambda items: items)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics: {error}") from None
    values = [value for name, value in pairs if name == key]
    if not values:
        raise FlowError(f"no {key} in the metrics")
    return values[-1]


def route_violations(metrics_text, drc_text):
    """The detailed router's final DRC count, which its metrics and its report must agree on."""
    count = last_metric(metrics_text, "detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"unreadable DRC count {count!r}")
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    # every other line belongs to a record and is indented under its header
    other = [line for line in drc_text.splitlines()
             if line.strip() and not line.lstrip().startswith("violation type:") and not line[0].isspace()]
    if other:
        raise FlowError(f"unparsed line in the DRC report: {other[0]}")
    if listed != count:
        raise FlowError(f"the DRC report lists {listed} violations and the metrics count {count}")
    return count


def parse_lvs(text):
    """1 when netgen's report ends in a unique match with no property error, 0 for any other result."""
    results = re.findall(r"^Final result:[ \t]*(.*)$", text, re.MULTILINE)
    if not results:
        raise FlowError("no final result in the LVS report")
    result = results[-1].strip()
    if not result:
        following = text.split("Final result:")[-1].strip().splitlines()
        result = following[0].strip() if following else ""
    if not result:
        raise FlowError("empty final result in the LVS report")
    clean = "Property errors were found" not in text and "port errors" not in result
    return int(result.startswith("Circuits match uniquely") and clean)


def run_flow(folder, work):
    """Run flow/run.sh into work, with its log beside, printing each stage as it ends."""
    log_path = folder / "flow.log"
    print(f"running flow/run.sh into {work} (log {log_path})", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        # ORFS repeats every earlier stage in its table at the end
        seen = set()
        for line in process.stdout:
            log.write(line)
            match = STAGE_LINE.match(line)
            if match and match.group(1) not in seen:
                seen.add(match.group(1))
                print(f"  {match.group(1)}: {match.group(2)} s", flush=True)
        process.wait()
    if process.returncode:
        tail = log_path.read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"flow/run.sh failed with exit code {process.returncode}, see {log_path}")


def run_sta(folder, results, corner):
    """One corner's OpenSTA session on the routed design; returns its output."""
    liberty = Path(os.environ.get("PDK_ROOT", "")) / KIT_LIBRARY.format(CORNERS[corner])
    if not liberty.exists():
        raise FlowError(f"missing Liberty {liberty}")
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).exists():
            raise FlowError(f"the flow left no {results / name}")
    script = folder / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, odb=results / "6_final.odb", sdc=SDC,
                                        spef=results / "6_final.spef",
                                        power="report_power -digits 6" if corner == "typical" else ""))
    print(f"timing the routed logic at {corner} ({CORNERS[corner]})", flush=True)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"sta_{corner}.log").write_text(output)
    if result.returncode:
        raise FlowError(f"OpenSTA session at {corner} failed, see {folder / f'sta_{corner}.log'}")
    if re.search(r"^\[?ERROR", output, re.MULTILINE):
        raise FlowError(f"OpenSTA session at {corner} reported an error, see {folder / f'sta_{corner}.log'}")
    return output


def run_lvs(folder, results):
    """Extract the flow's GDS with Magic and compare it with netgen against the powered netlist."""
    lvs = folder / "lvs"
    if lvs.exists():
        shutil.rmtree(lvs)
    lvs.mkdir()
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"
    environment = dict(os.environ, LVS_GDS=str(results / "6_final.gds"), LVS_TOP=DESIGN, LVS_DIR=str(lvs),
                       LVS_CELLS=str(kit / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
                       LVS_SETUP=str(kit / "libs.tech/netgen/sky130A_setup.tcl"))
    for name in ("LVS_GDS", "LVS_CELLS", "LVS_SETUP"):
        if not Path(environment[name]).exists():
            raise FlowError(f"missing {environment[name]}")

    # write the netlist with its supplies
    script = lvs / "powered.tcl"
    script.write_text(f"read_db {results / '6_final.odb'}\nwrite_verilog -include_pwr_gnd {lvs / 'powered.v'}\n")
    steps = [("netlist", ["openroad", "-no_init", "-no_splash", "-exit", str(script)]),
             ("extraction", ["magic", "-dnull", "-noconsole", "-rcfile",
                             str(kit / "libs.tech/magic/sky130A.magicrc"), str(ROOT / "flow" / "extract.tcl")]),
             ("comparison", ["netgen", "-batch", "source", str(ROOT / "flow" / "lvs.tcl")])]
    for name, command in steps:
        print(f"LVS {name}", flush=True)
        result = subprocess.run(command, cwd=lvs, env=environment, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        (lvs / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode:
            raise FlowError(f"LVS {name} failed, see {lvs / f'{name}.log'}")

    report = lvs / "lvs.rpt"
    if not report.exists():
        raise FlowError(f"netgen left no {report}")
    return parse_lvs(report.read_text())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flowbench")))
    parser.add_argument("--reuse", action="store_true",
                        help="read the reports of an earlier run in the folder instead of running the flow")
    options = parser.parse_args()
    folder = options.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    # tools and kit
    for tool in ("openroad", "yosys", "make", "magic", "netgen"):
        if shutil.which(tool) is None:
            print(f"flow bench cannot run: {tool} is not installed", file=sys.stderr)
            return 1
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            print(f"flow bench cannot run: {variable} is not set", file=sys.stderr)
            return 1

    started = time.time()
    try:
        # run the flow
        if not options.reuse:
            run_flow(folder, work)
            print(f"flow took {(time.time() - started) / 60:.1f} minutes of wall time", flush=True)

        # time each corner alone
        sessions = {corner: run_sta(folder, results, corner) for corner in CORNERS}
        slack = {corner: parse_sta(sessions[corner], corner) for corner in ("slow", "fast")}
        check_corner_order(slack["slow"], slack["fast"])
        power = parse_power(sessions["typical"])

        # route check
        metrics = logs / "5_2_route.json"
        drc = reports / "5_route_drc.rpt"
        for path in (metrics, drc):
            if not path.exists():
                raise FlowError(f"the flow left no {path}")
        violations = route_violations(metrics.read_text(), drc.read_text())

        # layout against netlist
        lvs_match = run_lvs(folder, results)
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr, flush=True)
        return 1

    # report
    print(f"power at the typical corner ({CORNERS['typical']}), OpenSTA's default activity")
    print(f"setup_slack_slow_ns = {slack['slow']['setup']:.4f}")
    print(f"hold_slack_slow_ns = {slack['slow']['hold']:.4f}")
    print(f"setup_slack_fast_ns = {slack['fast']['setup']:.4f}")
    print(f"hold_slack_fast_ns = {slack['fast']['hold']:.4f}")
    print(f"route_violations = {violations}")
    print(f"logic_power_mw = {power * 1e3:.3f}")
    print(f"lvs_match = {lvs_match}")
    print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
