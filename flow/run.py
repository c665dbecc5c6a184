#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py  decoder through the OpenROAD flow, slack and violations
# ---------------------------------------------------------------------------
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
NICKNAME = "qsdac_decoder"
CORNERS = ("slow", "fast")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_MINUTES = 15
CHECK_MINUTES = 3
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# ---------------------------------------------------------------- report parsing

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: report missing")
    return path.read_text(errors="replace")


def value(text, name):
    found = re.findall(rf"^{name}[ \t]+(\S*)[ \t]*$", text, flags=re.MULTILINE)
    if not found:
        raise FlowError(f"{name}: not in the report")
    if len(found) > 1:
        raise FlowError(f"{name}: {len(found)} lines in the report")
    if not re.fullmatch(NUMBER, found[0]):
        raise FlowError(f"{name}: unreadable value {found[0]!r}")
    return float(found[0])


def count(text, name):
    number = value(text, name)
    if number < 0 or number != int(number):
        raise FlowError(f"{name}: {number} is no count")
    return int(number)


def corner_slacks(text):
    if count(text, "check_setup_clean") != 1:
        raise FlowError("check_setup found unconstrained endpoints, loops or clock faults")
    slacks = value(text, "setup_slack_ns"), value(text, "hold_slack_ns")
    # OpenSTA gives an endpoint without a constrained path a slack of 1e30 s
    if max(abs(slack) for slack in slacks) > 1e3:
        raise FlowError("no constrained path")
    return slacks


def worst_slacks(texts):
    if not texts:
        raise FlowError("no corner reports")
    slacks = [corner_slacks(text) for text in texts]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def route_violations(text, drc_text):
    drc = count(text, "drc_violations")
    listed = len(re.findall(r"^violation type:", drc_text, flags=re.MULTILINE))
    if listed != drc:
        raise FlowError(f"the DRC report lists {listed} violations, the checker counted {drc}")
    return drc + count(text, "antenna_violations")


# ---------------------------------------------------------------- flow

def work_home():
    base = os.environ.get("SIGNOFF_DIR")
    return (Path(base) if base else ROOT / "build" / "flow") / "orfs"


def folders(home):
    tail = Path(PLATFORM) / NICKNAME / "base"
    return {name: home / name / tail for name in ("logs", "reports", "results")}


def flow_environment(home):
    environment = dict(os.environ)
    environment.update(TMPDIR="/tmp", WORK_HOME=str(home), FLOW_VARIANT="base")
    return environment


def run_logged(command, log, environment, minutes, cwd):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    env=environment, cwd=cwd, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {minutes} minutes, see {log}") from None
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} failed, see {log}:\n" + "\n".join(tail))


def run_flow(home):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    if home.exists():
        shutil.rmtree(home)
    home.mkdir(parents=True)
    paths = folders(home)
    target = paths["logs"] / "6_report.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={home}", "FLOW_VARIANT=base", str(target)]
    run_logged(command, home / "flow.log", flow_environment(home), FLOW_MINUTES, home)


def openroad(script, log, home, settings):
    environment = flow_environment(home)
    environment.update(settings)
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
               log, environment, CHECK_MINUTES, home)
    return read_report(log)


def final_figures(home):
    results = folders(home)["results"]
    texts = []
    for corner in CORNERS:
        texts.append(openroad(FLOW / "sta.tcl", home / f"sta_{corner}.rpt", home, {
            "STA_LIBERTY": f"{os.environ['FLOW_HOME']}/platforms/{PLATFORM}/lib/{LIBERTY[corner]}",
            "STA_ODB": str(results / "6_final.odb"),
            "STA_SPEF": str(results / "6_final.spef"),
            "STA_SDC": str(FLOW / "constraint.sdc"),
        }))
    setup, hold = worst_slacks(texts)

    drc_report = home / "route_drc.rpt"
    text = openroad(FLOW / "route_checks.tcl", home / "route_checks.log", home, {
        "CHECK_ODB": str(results / "6_final.odb"),
        "CHECK_DRC_REPORT": str(drc_report),
        "CHECK_ANTENNA_REPORT": str(home / "antenna.rpt"),
    })
    return setup, hold, route_violations(text, read_report(drc_report))


def main():
    home = work_home()
    start = time.monotonic()
    try:
        run_flow(home)
        setup, hold, violations = final_figures(home)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {home}, wall {time.monotonic() - start:.0f} s, "
          f"CPU {used.ru_utime + used.ru_stime:.0f} s")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
