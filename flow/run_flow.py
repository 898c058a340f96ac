#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py: sequencer through ORFS, violations and slack
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
CHECK = WORK / "check"
FLOW_HOME = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
RESULTS = WORK / "results" / "ihp-sg13g2" / "cuprix_seq" / "base"

# ---- Corners ----
# The kit's extraction rules are nominal only, so each corner scales the extracted capacitance
# by the spread of its other rule sets (max +12 %, min -12 %), as sign-off does.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}
EARLY, LATE = 0.95, 1.05

# ---- Tcl sessions ----
# The checks go ahead of extraction: the router's checker, first started after it, reported
# some 260 false shorts and spacings on a clean layout.
EXTRACT_TCL = r"""
read_db $::env(FLOW_ODB)
drt::check_drc -output_file $::env(FLOW_DRC)
puts "figure antenna_nets [check_antennas -report_file $::env(FLOW_ANTENNA)]"

dict for {layer ohms} $::env(FLOW_CUTS) { [[ord::get_db_tech] findLayer $layer] setResistance $ohms }
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RULES)
write_spef $::env(FLOW_SPEF)
"""

STA_TCL = r"""
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early $::env(FLOW_EARLY)
set_timing_derate -late $::env(FLOW_LATE)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > $::env(FLOW_REPORT)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 >> $::env(FLOW_REPORT)
puts "figure setup_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "figure hold_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]"
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(what, command, log, env):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=log.parent, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-25:])
        fail(f"{what} failed (exit {done.returncode}); the end of {log.relative_to(ROOT)}:\n{tail}")
    return log.read_text(errors="replace")


def figures(text, names, log):
    found = dict(re.findall(r"^figure (\w+) (\S+)$", text, re.M))
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            fail(f"no figure {name} in {log.relative_to(ROOT)}")
    return values


def cut_resistances():
    # The flow's set_layer_rc overwrites the via resistances held in the database.
    text = re.sub(r"#.*", "", (PLATFORM / "lef" / "sg13g2_tech.lef").read_text())
    cuts = {}
    for name, body in re.findall(r"^\s*LAYER\s+(\w+)\s*\n(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        stated = re.search(r"^\s*RESISTANCE\s+([\d.eE+-]+)\s*;", body, re.M)
        if re.search(r"^\s*TYPE\s+CUT\b", body, re.M) and stated:
            cuts[name] = stated[1]
    if not cuts:
        fail("no cut resistance found in the tech LEF")
    return " ".join(f"{name} {ohms}" for name, ohms in cuts.items())


def count_lines(path, pattern):
    if not path.exists():
        fail(f"{path.relative_to(ROOT)} was not written")
    return len(re.findall(pattern, path.read_text(errors="replace"), re.M))


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    CHECK.mkdir(parents=True)
    # A make above this one would hand its flags and job server to the flow's own.
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(FLOW_HOME=str(FLOW_HOME), NUM_CORES="1")

    # ---- ORFS: synthesis to GDS ----
    run("the ORFS flow", ["make", "-f", str(FLOW_HOME / "Makefile"), f"FLOW_HOME={FLOW_HOME}",
                          f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
                          "NUM_CORES=1", "finish"], WORK / "make.log", env)
    odb = RESULTS / "6_final.odb"
    for path in (odb, RESULTS / "6_final.gds"):
        if not path.exists() or not path.stat().st_size:
            fail(f"the flow ended without {path.relative_to(ROOT)}")

    # ---- Parasitics, DRC and antennas ----
    session = dict(env, FLOW_ODB=str(odb), FLOW_CUTS=cut_resistances(),
                   FLOW_RULES=str(PLATFORM / "IHP_rcx_patterns.rules"), FLOW_SPEF=str(CHECK / "nominal.spef"),
                   FLOW_DRC=str(CHECK / "drc.rpt"), FLOW_ANTENNA=str(CHECK / "antenna.rpt"))
    (CHECK / "extract.tcl").write_text(EXTRACT_TCL)
    log = CHECK / "extract.log"
    text = run("extraction and checks", ["openroad", "-no_init", "-threads", "1", "-exit", "extract.tcl"], log, session)
    antenna_nets = figures(text, ["antenna_nets"], log)["antenna_nets"]
    drc = count_lines(CHECK / "drc.rpt", r"violation type")
    spef = (CHECK / "nominal.spef").read_text() if (CHECK / "nominal.spef").exists() else ""
    if "*D_NET" not in spef or "*C_UNIT 1 PF" not in spef:
        fail(f"extraction wrote no routed net; see {log.relative_to(ROOT)}")

    # ---- Static timing, one corner a session ----
    (CHECK / "sta.tcl").write_text(STA_TCL)
    slack = {}
    for corner, (lib, scale) in CORNERS.items():
        (CHECK / f"{corner}.spef").write_text(spef.replace("*C_UNIT 1 PF", f"*C_UNIT {scale} PF", 1))
        session = dict(env, FLOW_LIB=str(PLATFORM / "lib" / lib), FLOW_ODB=str(odb),
                       FLOW_SPEF=str(CHECK / f"{corner}.spef"), FLOW_SDC=str(FLOW / "constraint.sdc"),
                       FLOW_EARLY=str(EARLY), FLOW_LATE=str(LATE), FLOW_REPORT=str(CHECK / f"{corner}_paths.rpt"))
        log = CHECK / f"sta_{corner}.log"
        text = run(f"timing at the {corner} corner", ["openroad", "-no_init", "-threads", "1", "-exit", "sta.tcl"],
                   log, session)
        values = figures(text, ["setup_ns", "hold_ns"], log)
        # An unconstrained design reports an infinite slack.
        if max(abs(value) for value in values.values()) > 1e3:
            fail(f"no timed path at the {corner} corner; see {log.relative_to(ROOT)}")
        slack[corner] = min(values.values())

    # signoff names the figures flow.violations and so on after the bench.
    print(f"violations    = {drc + int(antenna_nets)}")
    print(f"slack_slow_ns = {slack['slow']:.3f}")
    print(f"slack_fast_ns = {slack['fast']:.3f}")


if __name__ == "__main__":
    main()
