#!/usr/bin/env python3
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from durbridge import flow  # noqa: E402
from durbridge.flow import FlowError  # noqa: E402

WORK = ROOT / "build/flow"
CONFIG = ROOT / "flow/config.mk"
TEMPLATE = ROOT / "flow/txlogic.sdc"
STA_SCRIPT = ROOT / "flow/sta.tcl"
BUDGET = ROOT / "spice/interface.sp"
THREADS = 3
RESULTS = WORK / "results/asap7/txlogic/base"
REPORTS = WORK / "reports/asap7/txlogic/base"
LOGS = WORK / "logs/asap7/txlogic/base"


def run_flow():
    log = WORK / "flow.log"
    with open(log, "w") as out:
        proc = subprocess.run(flow.make_command(CONFIG, WORK, THREADS, "finish"), cwd=WORK,
                              stdout=out, stderr=subprocess.STDOUT)
    if proc.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise FlowError(f"the flow exited with {proc.returncode} (log {log}):\n{tail}")


def route_violations():
    log = LOGS / "5_2_route.log"
    if not log.is_file():
        raise FlowError(f"the flow wrote no {log.name}")
    return flow.route_violations(log.read_text(), REPORTS / "5_route_drc.rpt")


def slice_pins():
    routed = RESULTS / "6_final.def"
    if not routed.is_file():
        raise FlowError(f"the flow wrote no {routed.name}")
    return flow.slice_pin_placements(routed.read_text())


def timing(corner, liberty, budget):
    folder = WORK / "sta" / corner
    folder.mkdir(parents=True)
    window = flow.write_sdc(budget, corner, TEMPLATE, folder / "txlogic.sdc")
    for name in ("6_final.v", "6_final.spef"):
        if not (RESULTS / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    flow.run_sta(STA_SCRIPT, liberty, RESULTS / "6_final.v", RESULTS / "6_final.spef",
                 folder / "txlogic.sdc", folder)
    return window, flow.corner_figures(folder)


def main():
    budget = flow.read_budget(BUDGET)
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    start, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)

    flow.write_sdc(budget, "flow", TEMPLATE, WORK / "txlogic.sdc")
    run_flow()
    violations = route_violations()
    pins = slice_pins()
    liberty = flow.liberty_files(CONFIG, WORK)
    windows, corners = {}, {}
    for corner in ("slow", "fast"):
        windows[corner], corners[corner] = timing(corner, liberty[corner], budget)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    wall = time.monotonic() - start

    print("interface budget from spice/interface.sp (ps after the clk2p edge):")
    for corner, window in windows.items():
        print(f"  {corner}: clkrx {window['clkrx']:g}, d may change from {window['d_early']:g} to {window['d_late']:g}")
    print(f"  clk2out_load {budget['clk2out_load']:g} fF")
    print(f"routed result: {RESULTS.relative_to(ROOT)}, timing reports: {(WORK / 'sta').relative_to(ROOT)}")
    print("slice-facing pins in 6_final.def (um from the die's lower left corner):")
    for pin in pins:
        x0, y0, x1, y1 = pin.box
        print(f"  {pin.name:6s} {pin.edge} edge, x {x0:.3f} to {x1:.3f}, y {y0:.3f} to {y1:.3f}, "
              f"{pin.edge_distance:.3f} from the left edge")
    print()
    for name, value in flow.figures(corners, violations, budget["clk2out_load"]).items():
        print(f"{name} = {value}")
    for name, value in flow.pin_figures(pins).items():
        print(f"{name} = {value}")
    print(f"threads = {THREADS}")
    print(f"wall_s = {wall:.0f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
