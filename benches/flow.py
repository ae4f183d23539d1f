"""Flow bench: the logic through the kit's stock OpenROAD flow on sky130hd, then timing at the
slow and fast Liberty corners one at a time, and power from the routed netlist's simulated activity."""

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure.places import place

from . import flow_reports
from .cocotb_logic import activity
from .cocotb_logic.runner import SimulationError
from .flow_reports import ReportError

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "mixlock_ctrl"
PLATFORM = "sky130hd"
LIBERTY = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
SUPPLY = {"slow": 1.60, "fast": 1.95}
IP_SUPPLY = 1.8
ACTIVITIES = ("calibration", "lock")
POWER_KEYS = ("register_clock_pins", "register_clock_pins_vcd")
# the flow's threads, each counted as one of the machine's places
CORES = 2


class FlowError(RuntimeError):
    pass


def tool_paths():
    paths = {}
    for name in ("FLOW_HOME", "PDK_ROOT"):
        value = os.environ.get(name)
        if not value or not Path(value).is_dir():
            raise FlowError(f"{name} is not set to a folder")
        paths[name] = Path(value)
    makefile = paths["FLOW_HOME"] / "Makefile"
    if not makefile.exists():
        raise FlowError(f"no Makefile in FLOW_HOME ({paths['FLOW_HOME']})")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    return paths


def read(path):
    if not path.exists():
        raise FlowError(f"the flow left no {path}")
    return path.read_text(errors="replace")


class Run:
    def __init__(self, folder):
        self.work = folder / "orfs"
        tail = Path(PLATFORM) / DESIGN / "base"
        self.results = self.work / "results" / tail
        self.logs = self.work / "logs" / tail
        self.reports = self.work / "reports" / tail

    def flow(self, paths):
        # a folder kept from an earlier run would let make skip its steps
        if self.work.exists():
            shutil.rmtree(self.work)
        self.work.mkdir(parents=True)
        command = ["make", "-f", str(paths["FLOW_HOME"] / "Makefile"),
                   f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={self.work}",
                   f"NUM_CORES={CORES}", "finish"]
        log = self.work / "flow.log"
        with place(), place(), open(log, "w") as output:
            done = subprocess.run(command, cwd=self.work, stdout=output, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            tail = "".join(read(log).splitlines(keepends=True)[-20:])
            raise FlowError(f"the flow exited {done.returncode} (log {log}):\n{tail}")

    def session(self, script, inputs, out, log, label):
        """One openroad session of a script in flow/, its inputs and output passed through the environment."""
        for path in inputs.values():
            if not path.exists():
                raise FlowError(f"{label}: no {path}")
        environment = dict(os.environ, MIXLOCK_OUT=str(out), **{key: str(path) for key, path in inputs.items()})
        with place(), open(log, "w") as output:
            done = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW / script)], cwd=self.work,
                                  env=environment, stdout=output, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise FlowError(f"{label} exited {done.returncode} (log {log})")

    def timing(self, paths, corner):
        out = self.work / f"sta_{corner}.txt"
        out.unlink(missing_ok=True)
        inputs = {"MIXLOCK_LIB": self.library(paths, corner), "MIXLOCK_ODB": self.results / "6_final.odb",
                  "MIXLOCK_SPEF": self.results / "6_final.spef", "MIXLOCK_SDC": FLOW / "mixlock_ctrl.sdc"}
        self.session("sta.tcl", inputs, out, self.work / f"sta_{corner}.log", f"timing at {corner}")
        return flow_reports.sta_figures(read(out), f"timing at {corner}")

    def library(self, paths, corner):
        return paths["PDK_ROOT"] / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / LIBERTY[corner]

    def power(self, paths, corner, name, dump):
        """Power (W) of the routed block at one corner with the activity of one dump, and the
        share of pins that the dump annotated."""
        out = self.work / f"power_{name}_{corner}.txt"
        for suffix in ("", ".annotation.rpt", ".power.rpt"):
            Path(f"{out}{suffix}").unlink(missing_ok=True)
        inputs = {"MIXLOCK_LIB": self.library(paths, corner), "MIXLOCK_ODB": self.results / "6_final.odb",
                  "MIXLOCK_SPEF": self.results / "6_final.spef", "MIXLOCK_VCD": dump}
        label = f"power at {corner} with the {name} activity"
        self.session("power.tcl", inputs, out, self.work / f"power_{name}_{corner}.log", label)
        counts = flow_reports.annotation(read(Path(f"{out}.annotation.rpt")), label)
        pins = flow_reports.read_figures(read(out), POWER_KEYS, label)
        share = flow_reports.check_annotation(counts, pins, label)
        return flow_reports.power_total(read(Path(f"{out}.power.rpt")), label), share

    def powers(self, paths, dumps):
        """Every activity at every corner, two sessions at a time."""
        sessions = [(name, corner) for name in ACTIVITIES for corner in LIBERTY]
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {session: pool.submit(self.power, paths, session[1], session[0], dumps[session[0]])
                       for session in sessions}
            return {session: future.result() for session, future in futures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")))
    options = parser.parse_args(argv)
    folder = options.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    run = Run(folder)

    try:
        paths = tool_paths()
        run.flow(paths)
        violations = flow_reports.route_violations(read(run.logs / "5_2_route.log"),
                                                   read(run.reports / "5_route_drc.rpt"))
        cells, area = flow_reports.cell_usage(read(run.logs / "6_report.log"))
        power = flow_reports.power(read(run.reports / "6_finish.rpt"))
        missing = [corner for corner in LIBERTY if corner not in power]
        if missing:
            raise ReportError(f"the final report has no power at {', '.join(missing)}")
        timing = {corner: run.timing(paths, corner) for corner in LIBERTY}
        dumps = activity.record(run.work / "activity", run.results / "6_final.v", paths["PDK_ROOT"])
        powers = run.powers(paths, dumps)
        scaled = {name: flow_reports.at_supply({corner: powers[name, corner][0] for corner in LIBERTY}, SUPPLY,
                                               IP_SUPPLY) for name in ACTIVITIES}
    except (FlowError, ReportError, SimulationError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    setup, setup_corner = flow_reports.worst(timing, "setup_slack_ns")
    hold, hold_corner = flow_reports.worst(timing, "hold_slack_ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    for corner, figures in timing.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.3f}")
    skew, skew_corner = flow_reports.largest(timing, "dac_skew_ps")
    print(f"dac_skew_ps = {skew:.1f}")
    print(f"largest DAC line spread at {skew_corner}")
    for corner, figures in timing.items():
        print(f"dac_skew_{corner}_ps = {figures['dac_skew_ps']:.1f}")
        print(f"dac_earliest_{corner}_ns = {figures['dac_earliest_ns']:.3f}")
        print(f"dac_latest_{corner}_ns = {figures['dac_latest_ns']:.3f}")
    coarse_skew, coarse_corner = flow_reports.largest(timing, "dac_coarse_skew_ps")
    print(f"dac_coarse_skew_ps = {coarse_skew:.1f}")
    print(f"largest coarse line spread at {coarse_corner}")
    for corner, figures in timing.items():
        print(f"dac_coarse_skew_{corner}_ps = {figures['dac_coarse_skew_ps']:.1f}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    # the flow's default activity: 0.1 on every input, clocks at their constrained rate
    for corner in LIBERTY:
        print(f"power_{corner}_mw = {power[corner] * 1e3:.2f}")
    # the routed netlist's simulated activity at N = 24 on the typical fit
    for name in ACTIVITIES:
        for corner in LIBERTY:
            total, share = powers[name, corner]
            print(f"power_{name}_{corner}_mw = {total * 1e3:.3f}")
            print(f"annotated_{name}_{corner}_pct = {share * 100:.2f}")
        value, corner = scaled[name]
        print(f"power_{name}_1v8_mw = {value * 1e3:.3f}")
        print(f"{name} at 1.8 V from the {corner} corner, scaled as the square of the supply")
    return 0


if __name__ == "__main__":
    sys.exit(main())
