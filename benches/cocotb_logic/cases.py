import json
import math
import random
from dataclasses import dataclass

import numpy as np

from model.logic import LEAD_STEPS, load_split

from .analysis import (STATUS_BUSY, STATUS_CAL_FAIL, STATUS_LOST, band_frequency, code_for,
                       count_matches, falling_index, first_index, middle_codes, nearest_band,
                       reachable, recentrings, scaled_fit, single_band_fit, split_errors)
from .cold_start import cold_start_job, cold_start_result
from .harness import ADDR_COUNT, ADDR_RESULT, ADDR_STATUS, TREF_PS, TRIM_ROWS

FREF = 50e6
CORNERS = ("slow", "tt", "fast")
RATIOS = (16, 20, 24)
COLD_START_LIMIT_US = 40
FINAL_CYCLES = 100
PRESET_LIMIT_HZ = 1.5e6
CALIBRATION_CYCLES = 3000
TRACK_CYCLES = 600
TRACK_BY_CYCLE = 12
UNREACHABLE_MARGIN = 0.2
BAND_MARGIN = 0.015
SETTLE_CYCLES = 12
STEP_OFFSET_PS = -1000
STEP_CYCLES = 600
SEED = 20261220
TRIM_WINDOW = 256
TRIM_RADIANS = 0.21
CROSSOVER_HZ = 2.2e6
# the bandwidth rows allow a crossover from 1.75 to 2.56 MHz around 2.2 MHz
TRIM_BUDGET = 0.18
POLARITY_CODES = 60
POLARITY_LAG = 0.5e-9
LOCK_COUNT_SLACK = 8
# Drifts of the locked code on the step of 1/64 LSB that lock ends on: one picosecond of
# reference period every 25 cycles moves it 0.007 to 0.011 LSB a cycle, which the
# accumulator follows.
DRIFT_CYCLES_PER_PS = 25
DRIFT_LEG_CYCLES = 16000
DRIFT_HOLD = 200
DRIFT_LOCK_CYCLES = 1500
DRIFT_GAIN = 16
PHASE_TOLERANCE = 100e-12
TRANSIENT_CYCLES = 32


@dataclass
class Outcome:
    name: str
    passed: bool
    detail: str


def rows_after(result):
    """Index of the first trace row that starts after reset release."""
    times = result["trace"]["time_ps"]
    index = first_index([time > result["release_ps"] for time in times], True)
    if index is None:
        raise ValueError(f"{result['name']}: no cycle after reset release")
    return index


def register_reads(result, address, start_ps=0):
    return [(time, value) for time, reg, value in result["reads"] if reg == address and time >= start_ps]


def wanted_trim_counts(ndiv):
    """Plus-minus trim difference over 256 cycles that gives the wanted crossover at ratio ndiv."""
    return 2 * TRIM_RADIANS * ndiv * CROSSOVER_HZ * TRIM_WINDOW / FREF / 4


def job(name, kind, fit, ndiv, seed, **extra):
    return {"name": name, "kind": kind, "fit": str(fit), "ndiv": ndiv, "seed": seed, **extra}


class Cases:
    """Jobs for one simulation and the checks on their results."""

    def __init__(self, fits, folder, plant_factory):
        self.fits = {corner: json.loads(fits[corner].read_text()) for corner in CORNERS}
        self.fit_paths = dict(fits)
        self.folder = folder
        self.plant_factory = plant_factory
        self.random = random.Random(SEED)
        (folder / "fits").mkdir(parents=True, exist_ok=True)
        self.jobs = []
        self.checks = []

    def derived(self, name, fit):
        path = self.folder / "fits" / f"{name}.json"
        path.write_text(json.dumps(fit))
        return path

    def add(self, check, *jobs):
        """A check on new jobs, or on jobs already added when given by name."""
        self.jobs.extend(item for item in jobs if not isinstance(item, str))
        self.checks.append((check, [item if isinstance(item, str) else item["name"] for item in jobs]))

    def seed(self):
        return self.random.randrange(1, 2**31)

    def gate_shift(self):
        return self.random.uniform(0, TREF_PS) * 1e-12

    def muted_frequency(self, fit_path, ndiv, band, code, gain, trim=0):
        """Oscillator frequency at the given codes with the quad held, from a noiseless plant."""
        plant = self.plant_factory(fit_path, ndiv)
        lines = tuple(int(value) for value in load_split(code))
        for _ in range(SETTLE_CYCLES):
            out = plant.cycle(band, lines, gain, 1, trim)
        return out.f_vco_hz

    def nearest_at_mid_code(self, item, chosen):
        """Band nearest the target at mid-code among the boundary's pair and the chosen band."""
        candidates = sorted({*item["pair"], chosen})
        errors = [abs(self.muted_frequency(item["fit"], item["ndiv"], band, 1024, 16) - item["ndiv"] * FREF)
                  for band in candidates]
        return candidates[int(np.argmin(errors))]

    def trim_share(self, fit_path, ndiv, band, code, gain):
        """Trim step at the chosen codes as a share of the wanted one, both in counts over 256 cycles."""
        step = (self.muted_frequency(fit_path, ndiv, band, code, gain, 1)
                - self.muted_frequency(fit_path, ndiv, band, code, gain, -1))
        counts = step * TRIM_WINDOW / FREF / 4
        return counts / wanted_trim_counts(ndiv)

    # cases

    def build(self):
        for corner in CORNERS:
            for ndiv in RATIOS:
                self.add(self.check_cold_start,
                         cold_start_job(f"cold_start_{corner}_n{ndiv}", self.fit_paths[corner], ndiv, self.seed()))
        for name, scale in self.unreachable_scales(24 * FREF).items():
            path = self.derived(f"tt_{name}", scaled_fit(self.fits["tt"], scale))
            self.add(self.check_unreachable,
                     job(f"unreachable_{name}", "calibrate", path, 24, self.seed(),
                         max_cycles=CALIBRATION_CYCLES, hold=FINAL_CYCLES, scale=scale))
        self.add_track()
        self.add_polarity()
        self.add_drifts()
        for corner in CORNERS:
            self.add_dac_sweep(corner)
        for corner in ("slow", "fast"):
            self.add_band_sweep(corner)
        self.add(self.check_loss,
                 job("loss_and_recovery", "loss", self.fit_paths["tt"], 24, self.seed(),
                     max_cycles=CALIBRATION_CYCLES, hold=100, offset_ps=STEP_OFFSET_PS,
                     step_cycles=STEP_CYCLES))
        return self.jobs

    def unreachable_scales(self, target):
        """Oscillator scales that leave target a margin outside every band's span, slow and fast."""
        frequencies = [value for row in self.fits["tt"]["ring"]["f_hz"] for value in row]
        return {"slow": target / (max(frequencies) * (1 + UNREACHABLE_MARGIN)),
                "fast": target * (1 + UNREACHABLE_MARGIN) / min(frequencies)}

    def ideal_presets(self, corner, ndiv):
        fit = self.fits[corner]
        target = ndiv * FREF
        band = nearest_band(fit, target)
        return band, round(code_for(fit, band, target))

    def add_track(self):
        band, code = self.ideal_presets("tt", 24)
        self.add(self.check_track,
                 job("track_state", "track", self.fit_paths["tt"], 24, self.seed(), band=band,
                     dac=code, gain=17, cycles=TRACK_CYCLES))

    def add_polarity(self):
        band, code = self.ideal_presets("tt", 24)
        self.add(self.check_polarity,
                 job("polarity", "track", self.fit_paths["tt"], 24, self.seed(), band=band,
                     dac=code - POLARITY_CODES, gain=16, lag_s=POLARITY_LAG, cycles=200),
                 "cold_start_tt_n24")

    def add_drifts(self):
        """The locked code walked by the reference period across re-centrings, at both ends of the
        code range and across several coarse steps in the middle.

        At each end the fit is scaled so that the muted loop sits near the end,
        the track state is entered from a preset across the nearest re-centring,
        and the locked code is then walked to the end, back over the re-centring
        and in again. The goals are codes that the walk must pass, so that they
        hold wherever the loop locks.
        """
        band = len(self.fits["tt"]["ring"]["f_hz"]) // 2
        target = 24 * FREF
        for name, lock_code, preset, goals, ends, recentred in (
                ("drift_low_end", 40, 60, [10, 58, 24], {"coarse": 0, "below": 16}, (1, 2)),
                ("drift_high_end", 2010, 1990, [2038, 1994, 2024], {"coarse": 63}, (2, 2))):
            scale = target / self.muted_frequency(self.fit_paths["tt"], 24, band, lock_code, DRIFT_GAIN)
            path = self.derived(f"tt_{name}", scaled_fit(self.fits["tt"], scale))
            self.add(self.check_drift, self.drift_job(name, path, band, preset, goals, ends, recentred))
        band, code = self.ideal_presets("tt", 24)
        self.add(self.check_drift, self.drift_job("drift_middle", self.fit_paths["tt"], band, code,
                                                  [code + 100, code - 20], {}, (3, 3)))

    def drift_job(self, name, fit_path, band, preset, goals, ends, recentred):
        return job(name, "drift", fit_path, 24, self.seed(), band=band, dac=preset, gain=DRIFT_GAIN,
                   fine_step=True, hold=DRIFT_HOLD, max_cycles=DRIFT_LOCK_CYCLES, goals=goals,
                   cycles_per_ps=DRIFT_CYCLES_PER_PS, leg_cycles=DRIFT_LEG_CYCLES, ends=ends, recentred=recentred)

    @staticmethod
    def dac_sweep_codes():
        """Codes at which one bit and every bit below it change, one per bit, spread over the range."""
        codes = {512, 1536}
        for bit in range(11):
            step = 2 ** bit
            position = (0.1 + 0.8 * bit / 10) if bit < 10 else 0.5
            multiple = max(1, round(position * 2048 / step))
            if multiple % 2 == 0:
                multiple += 1 if multiple * step < 1024 else -1
            codes.add(multiple * step)
        return sorted(codes)

    def add_dac_sweep(self, corner):
        fit = self.fits[corner]
        band = len(fit["ring"]["f_hz"]) // 2
        target = 24 * FREF
        jobs = []
        for code in self.dac_sweep_codes():
            # the target sits halfway across the bit boundary below code
            middle = (band_frequency(fit, band, code - 1) + band_frequency(fit, band, code)) / 2
            path = self.derived(f"{corner}_code_{code}", scaled_fit(single_band_fit(fit, band), target / middle))
            jobs.append(job(f"preset_{corner}_{code}", "calibrate", path, 24, self.seed(),
                            gate_shift_s=self.gate_shift(), max_cycles=CALIBRATION_CYCLES, stop="close",
                            code=code))
        self.add(self.check_dac_sweep, *jobs)

    def add_band_sweep(self, corner):
        fit = self.fits[corner]
        target = 24 * FREF
        jobs = []
        for band in range(len(fit["ring"]["f_hz"]) - 1):
            faster = band_frequency(fit, band, 1024)
            slower = band_frequency(fit, band + 1, 1024)
            boundary = (faster + slower) / 2
            # either side by a share small against the band step, large against a 32-cycle count
            margin = min(BAND_MARGIN, abs(faster / slower - 1) / 4)
            for side, factor in (("above", 1 + margin), ("below", 1 - margin)):
                scale = target / (boundary * factor)
                path = self.derived(f"{corner}_boundary_{band}_{side}", scaled_fit(fit, scale))
                jobs.append(job(f"band_{corner}_{band}_{side}", "calibrate", path, 24, self.seed(),
                                gate_shift_s=self.gate_shift(), max_cycles=CALIBRATION_CYCLES,
                                stop="trim", reachable=reachable(scaled_fit(fit, scale), target),
                                pair=[band, band + 1]))
        self.add(self.check_band_sweep, *jobs)

    # checks

    def check_cold_start(self, result):
        outcome = cold_start_result(result)
        codes = f"band {outcome.band} dac {outcome.dac} gain {outcome.gain}"
        item = self.job_named(result["name"])
        share = self.trim_share(item["fit"], item["ndiv"], outcome.band, outcome.dac, outcome.gain)
        codes += f", trim step {share:.3f} of wanted"
        reads = register_reads(result, ADDR_RESULT)
        reported = (reads[-1][1] & 0xF, reads[-1][1] >> 4 & 0x1F) if reads else None
        if reported != (outcome.band, outcome.gain):
            codes += f", result register {reported}"
        passed = (outcome.locked and outcome.cold_start_us <= COLD_START_LIMIT_US
                  and abs(share - 1) <= TRIM_BUDGET and reported == (outcome.band, outcome.gain))
        self.figures.setdefault("cold_start_max_us", 0.0)
        self.figures["cold_start_max_us"] = max(self.figures["cold_start_max_us"], outcome.cold_start_us)
        return [Outcome(result["name"], passed, f"{outcome.cold_start_us:.2f} us to 100 ps, locked "
                                               f"{int(outcome.locked)}, cal_fail {int(outcome.cal_fail)}, {codes}")]

    def check_unreachable(self, result):
        trace = result["trace"]
        name = result["name"]
        rise = first_index(trace["cal_fail"], 1, rows_after(result))
        if rise is None:
            return [Outcome(name, False, "cal_fail never rose")]
        after = {field: trace[field][rise:] for field in ("band", "dac", "gain", "mute", "trim_test", "locked")}
        held = all(len(set(values)) == 1 for values in after.values())
        status = [value for _, value in register_reads(result, ADDR_STATUS, trace["time_ps"][rise])]
        stopped = bool(status) and all(value & STATUS_CAL_FAIL and not value & STATUS_BUSY for value in status)
        passed = held and after["mute"][0] == 1 and after["locked"][0] == 0 and stopped
        return [Outcome(name, passed, f"cal_fail at cycle {rise - rows_after(result)}, codes held {int(held)}, "
                                      f"muted {after['mute'][0]}, status busy clear {int(stopped)}")]

    def check_track(self, result):
        trace = result["trace"]
        name = result["name"]
        start = rows_after(result)
        entry = falling_index(trace["mute"], start)
        job_ = self.job_named(name)
        problems = []
        if entry is None:
            problems.append("mute never fell")
        elif entry - start > TRACK_BY_CYCLE:
            problems.append(f"mute fell {entry - start} cycles after release")
        if any(trace["trim_test"][start:]):
            problems.append("trim_test active")
        if entry is not None:
            if any(trace["mute"][entry:]):
                problems.append("mute rose again")
            if (trace["band"][entry], trace["dac"][entry], trace["gain"][entry]) != (job_["band"], job_["dac"], job_["gain"]):
                problems.append("codes differ from the registers at entry")
            if set(trace["band"][entry:]) != {job_["band"]} or set(trace["gain"][entry:]) != {job_["gain"]}:
                problems.append("band or gain moved")
        if entry is not None:
            entry_ps = trace["time_ps"][entry]
            after = [value for time, value in register_reads(result, ADDR_COUNT) if time > entry_ps]
            # the lock detector's own 64-cycle windows run in the track state
            lock_target = job_["ndiv"] * 16
            if not after:
                problems.append("count never read")
            elif any(value and abs(value - lock_target) > LOCK_COUNT_SLACK for value in after):
                problems.append("a calibration count window finished")
            status = [value for time, value in register_reads(result, ADDR_STATUS) if time > entry_ps]
            if not status:
                problems.append("status never read")
            elif any(value & STATUS_BUSY for value in status) or len({value >> 4 & 0xF for value in status}) != 1:
                problems.append("busy set or sequencer state moved")
        locked = first_index(trace["locked"], 1, start)
        detail = "; ".join(problems) or (f"entered on cycle {entry - start}, no calibration count, no trim, codes "
                                         f"from the registers, locked on cycle {locked - start if locked else 'never'}")
        return [Outcome(name, not problems, detail)]

    def check_polarity(self, polarity, width):
        outcomes = []
        trace = polarity["trace"]
        entry = falling_index(trace["mute"], polarity["marks"]["entry"])
        preset = self.job_named("polarity")["dac"]
        if entry is None:
            outcomes.append(Outcome("polarity", False, "track state never entered"))
        else:
            codes = trace["dac"][entry:entry + 14]
            decisions = trace["cmp"][entry:entry + 12]
            lag = trace["error_s"][entry]
            # the decision on the entering edge is discarded; the one that closes the entry period
            # reaches dac two edges after entry, each later one a cycle after it was taken, one LSB
            # at a time until the first change of sign, with the code two steps ahead
            run = 0
            while run < len(decisions) and decisions[run] == decisions[0]:
                run += 1
            step = 1 if decisions[0] else -1
            expected = [preset, preset] + [preset + step * (index + LEAD_STEPS)
                                           for index in range(1, run + 1)]
            passed = lag > 0 and decisions[0] == 1 and run >= 3 and codes[:len(expected)] == expected
            outcomes.append(Outcome("polarity", passed, f"lag {lag * 1e12:.0f} ps at entry, {run} up decisions, "
                                                        f"codes {codes[:len(expected)]}"))
        trace = width["trace"]
        counts = register_reads(width, ADDR_COUNT)
        changes = [(time, value) for index, (time, value) in enumerate(counts)
                   if index and value != counts[index - 1][1]]
        large = [(time, value) for time, value in changes if value > 1023]
        matched = []
        for time, value in large:
            index = first_index([row_time > time for row_time in trace["time_ps"]], True) or len(trace["time_ps"])
            matched.append(count_matches(value, trace["edges"], index, 256))
        passed = bool(large) and all(matched)
        outcomes.append(Outcome("count_width", passed,
                                f"{len(large)} counts above 1023 read, {sum(matched)} equal to the cnt_clk edges "
                                f"of their window, largest {max((value for _, value in large), default=0)}"))
        return outcomes

    def check_dac_sweep(self, *results):
        errors = []
        problems = []
        for result in results:
            trace = result["trace"]
            close = falling_index(trace["mute"], rows_after(result))
            if close is None:
                problems.append(f"{result['name']} never closed")
                continue
            code = trace["dac"][close]
            frequency = self.muted_frequency(self.job_named(result["name"])["fit"], 24, trace["band"][close], code,
                                             trace["gain"][close])
            errors.append((abs(frequency - 24 * FREF), result["name"], code))
        worst = max(errors, default=(math.inf, "none", 0))
        corner = results[0]["name"].split("_")[1]
        passed = not problems and worst[0] <= PRESET_LIMIT_HZ
        detail = (f"{len(errors)} targets, largest preset error {worst[0] / 1e6:.3f} MHz at {worst[1]} (code {worst[2]})"
                  + ("; " + "; ".join(problems) if problems else ""))
        self.figures[f"preset_error_{corner}_mhz"] = worst[0] / 1e6
        return [Outcome(f"dac_preset_{corner}", passed, detail)]

    def check_band_sweep(self, *results):
        low, high = middle_codes()
        problems = []
        spread = []
        for result in results:
            trace = result["trace"]
            name = result["name"]
            failed = 1 in trace["cal_fail"]
            expected = self.job_named(name)["reachable"]
            if failed == expected:
                problems.append(f"{name} cal_fail {int(failed)} for a target reachable {int(expected)}")
                continue
            # the interpolated preset is on dac while the trim counts run, a cycle after trim_test
            trim = first_index([value != 0 for value in trace["trim_test"]], True, rows_after(result))
            trim = trim + TRIM_ROWS - 1 if trim is not None and trim + TRIM_ROWS <= len(trace["dac"]) else None
            if expected and trim is None:
                problems.append(f"{name} never reached the gain trim")
            elif expected:
                code = trace["dac"][trim]
                spread.append(code)
                if not low <= code <= high:
                    problems.append(f"{name} preset {code} outside {low} to {high}")
                chosen = trace["band"][trim]
                if chosen != self.nearest_at_mid_code(self.job_named(name), chosen):
                    problems.append(f"{name} kept band {chosen}, not the nearest at mid-code")
        corner = results[0]["name"].split("_")[1]
        detail = (f"{len(results)} targets, presets {min(spread, default=0)} to {max(spread, default=0)}"
                  + ("; " + "; ".join(problems[:4]) if problems else ""))
        return [Outcome(f"band_boundaries_{corner}", not problems, detail)]

    def check_loss(self, result):
        trace = result["trace"]
        name = result["name"]
        step = result["marks"]["step"]
        restart = result["marks"]["calibrate"]
        problems = []
        if trace["locked"][step - 1] != 1:
            problems.append("not locked before the step")
        dropped = first_index(trace["locked"], 0, step)
        if dropped is None or dropped >= restart:
            problems.append("locked never fell")
        step_ps = trace["time_ps"][step]
        restart_ps = trace["time_ps"][restart]
        status = [value for time, value in register_reads(result, ADDR_STATUS, step_ps) if time < restart_ps]
        if not any(value & STATUS_LOST for value in status):
            problems.append("lost never read")
        if any(value & STATUS_BUSY for value in status):
            problems.append("calibration restarted by itself")
        if any(trace["mute"][step:restart]):
            problems.append("muted before calibrate was written")
        # the loop may regain lock on its own at the new reference, so time the lock that follows
        # the recalibration's own close
        rerun = first_index(trace["mute"], 1, restart)
        close = falling_index(trace["mute"], rerun) if rerun is not None else None
        relock = first_index(trace["locked"], 1, close) if close is not None else None
        if rerun is None:
            problems.append("calibration did not restart")
        elif relock is None:
            problems.append("no lock after calibrate")
        after = [value for _, value in register_reads(result, ADDR_STATUS, restart_ps + 4 * TREF_PS)]
        if after and after[-1] & STATUS_LOST:
            problems.append("lost still set after recalibration")
        relock_us = ((trace["time_ps"][relock] - restart_ps) * 1e-6 if relock is not None else math.inf)
        if relock_us > COLD_START_LIMIT_US:
            problems.append(f"relock took {relock_us:.1f} us")
        regained = first_index(trace["locked"], 1, dropped) if dropped is not None else None
        detail = "; ".join(problems) or (f"lock dropped {dropped - step} cycles after the step"
                                         + (f", regained by itself {regained - dropped} cycles later"
                                            if regained is not None and regained < restart else "")
                                         + f", relocked {relock_us:.2f} us after calibrate")
        return [Outcome(name, not problems, detail)]

    def check_drift(self, result):
        trace = result["trace"]
        name = result["name"]
        item = self.job_named(name)
        ramp = result["marks"]["ramp"]
        problems = []
        if trace["locked"][ramp - 1] != 1:
            problems.append("not locked before the ramp")
        dropped = first_index(trace["locked"], 0, ramp)
        if dropped is not None:
            problems.append(f"lock dropped {dropped - ramp} cycles into the ramp")
        missed = [goal for goal, _, reached in result["marks"]["legs"] if not reached]
        if missed:
            problems.append(f"code {', '.join(map(str, missed))} never reached")
        start = rows_after(result)
        up, down = recentrings(trace, start)
        if up < item["recentred"][0] or down < item["recentred"][1]:
            problems.append(f"{up} re-centrings up and {down} down, at least {item['recentred'][0]} and "
                            f"{item['recentred'][1]} expected")
        wrong = split_errors(trace, start)
        if wrong:
            problems.append(f"{len(wrong)} cycles split otherwise than the model, first on cycle {wrong[0] - start}")
        coarse, track = trace["coarse"][start:], trace["track"][start:]
        ends = item["ends"]
        if "below" in ends and not any(c == ends["coarse"] and t is not None and t < ends["below"]
                                       for c, t in zip(coarse, track)):
            problems.append(f"coarse {ends['coarse']} with fewer than {ends['below']} cells never reached")
        elif "coarse" in ends and ends["coarse"] not in coarse:
            problems.append(f"coarse {ends['coarse']} never reached")
        # the phase after each re-centring in lock, against its mean over the cycles before it
        errors = np.asarray(trace["error_s"], dtype=float)
        swings = [float(np.max(np.abs(errors[row:row + TRANSIENT_CYCLES]
                                      - errors[row - TRANSIENT_CYCLES:row].mean())))
                  for row in range(max(ramp, TRANSIENT_CYCLES), len(errors))
                  if trace["coarse"][row] != trace["coarse"][row - 1]]
        swing = max(swings, default=math.inf)
        self.figures["recentring_step_max_ps"] = max(self.figures.get("recentring_step_max_ps", 0.0), swing * 1e12)
        if not swing <= PHASE_TOLERANCE:
            problems.append(f"phase step {swing * 1e12:.0f} ps at a re-centring in lock" if swings
                            else "no re-centring in lock")
        codes = [value for value in trace["dac"][ramp:] if value is not None]
        walked = [value for value in trace["coarse"][ramp:] if value is not None]
        detail = "; ".join(problems) or (f"{up} re-centrings up, {down} down, {len(swings)} of them in lock, largest "
                                         f"phase step {swing * 1e12:.0f} ps; code {min(codes)} to {max(codes)}, "
                                         f"coarse {min(walked)} to {max(walked)}, lock held")
        return [Outcome(name, not problems, detail)]

    def check_lines(self, results):
        """Every cycle of every job: the lines a valid state, split as the model splits their code,
        and carrying the accumulator's code."""
        invalid = wrong = differ = 0
        first = None
        for result in results:
            start = rows_after(result)
            trace = result["trace"]
            bad = [row for row, valid in enumerate(trace["lines_ok"]) if not valid]
            split = split_errors(trace, start)
            other = [row for row in range(start, len(trace["code"]))
                     if trace["code"][row] is not None and trace["dac"][row] != trace["code"][row]]
            invalid += len(bad)
            wrong += len(split)
            differ += len(other)
            if first is None and (bad or split or other):
                first = f"{result['name']} cycle {min(bad + split + other) - start}"
        rows = sum(len(result["trace"]["lines_ok"]) for result in results)
        known = sum(code is not None for result in results for code in result["trace"]["code"][rows_after(result):])
        passed = invalid == 0 and wrong == 0 and differ == 0 and known > 0
        return [Outcome("dac_lines", passed,
                        f"{rows} cycles, {invalid} with lines not a thermometer and its complements, "
                        f"{wrong} split otherwise than the model, {differ} of {known} off the accumulator's code"
                        + (f", first at {first}" if first else ""))]

    def job_named(self, name):
        for item in self.jobs:
            if item["name"] == name:
                return item
        raise KeyError(name)

    def judge(self, results, unknown_cycles=None):
        """Outcomes of every check; unknown_cycles, when the jobs ran in several processes, is their
        total of cycles with an output at x or z, else the last result's running count."""
        by_name = {result["name"]: result for result in results}
        missing = [item["name"] for item in self.jobs if item["name"] not in by_name]
        if missing:
            raise ValueError(f"no result for {', '.join(missing)}")
        self.figures = {}
        outcomes = []
        for check, names in self.checks:
            try:
                outcomes += check(*(by_name[name] for name in names))
            except (ValueError, IndexError, KeyError, TypeError) as error:
                outcomes.append(Outcome(names[0], False, f"check could not run: {error}"))
        try:
            outcomes += self.check_lines(results)
        except (ValueError, IndexError, KeyError, TypeError) as error:
            outcomes.append(Outcome("dac_lines", False, f"check could not run: {error}"))
        unknown = results[-1]["unknown_cycles"] if unknown_cycles is None else unknown_cycles
        outcomes.append(Outcome("outputs_known", unknown == 0, f"{unknown} cycles with an output at x or z"))
        return outcomes
