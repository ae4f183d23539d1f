import argparse
import csv
import json
import math
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import MeasureError
from model import FitError, LockError, load_fit
from model.analysis import AnalysisError, bandwidth_hz, log_grid, peaking_db
from model.fit import worst_recentring_seed
from model.linear import JITTER_HIGH_HZ, JITTER_LOW_HZ, JITTER_SOURCES, LinearLoop

NDIVS = (16, 20, 24)
JITTER_NDIV = 24
COLD_START_SEED = 1
# as the loop bench's fit: the fit is the bench's longest path, and its runs are independent
FIT_WORKERS = 6


def say(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


def log(text):
    print(f"# {text}", flush=True)


def fit_from_block_benches(corner):
    """Runs the block benches, FIT_WORKERS at a time, and writes the corner's fit file into the run folder."""
    from .fits import fit_corner

    result = fit_corner(corner, workers=FIT_WORKERS)
    path = corner.folder / "fit.json"
    if isinstance(result, (str, Path)):
        path = Path(result)
    else:
        path.write_text(json.dumps(result, indent=1))
    return path


def cold_starts(fit_path, folder):
    """The logic calibrated from reset around the plant at each N, and the N that failed."""
    from .cocotb_logic.cold_start import cold_start

    # each cold start runs its own Icarus, so the three go side by side
    with ThreadPoolExecutor(max_workers=len(NDIVS)) as pool:
        runs = [pool.submit(cold_start, fit_path, ndiv, COLD_START_SEED, folder / f"cold_start_{ndiv}")
                for ndiv in NDIVS]
        done = [run.result() for run in runs]
    results, failures = {}, []
    for ndiv, result in zip(NDIVS, done):
        if result.cal_fail or not result.locked or not math.isfinite(result.cold_start_us):
            failures.append(f"N = {ndiv}: the cold start did not lock"
                            f" (cal_fail {int(result.cal_fail)}, locked {int(result.locked)})")
            continue
        results[ndiv] = (result.band, result.dac, result.gain, result.cold_start_us)
    return results, failures


def given_codes(entries):
    codes = {}
    for entry in entries:
        ndiv, values = entry.split(":")
        band, dac, gain = (int(value) for value in values.split(","))
        codes[int(ndiv)] = (band, dac, gain, math.nan)
    missing = set(NDIVS) - set(codes)
    if missing:
        raise MeasureError(f"codes missing for N = {sorted(missing)}")
    return codes


def write_noise(folder, linear, limit_cycle_s):
    """Output phase noise of each source (dBc/Hz at the output) for the plot script."""
    freq = log_grid(JITTER_LOW_HZ, JITTER_HIGH_HZ, 400)
    densities = linear.densities(freq)
    scale = (2 * math.pi * linear.f0) ** 2 / 2
    with open(folder / "noise_by_source.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["freq_hz", *JITTER_SOURCES])
        for index, value in enumerate(freq):
            writer.writerow([f"{value:.6g}", *(
                f"{10 * math.log10(max(densities[name][index] * scale, 1e-30)):.3f}"
                for name in JITTER_SOURCES)])
    (folder / "noise_by_source.json").write_text(json.dumps({
        "f0_hz": linear.f0, "limit_cycle_s": limit_cycle_s, "sigma_v": linear.sigma_v,
        "step_lsb": linear.step_lsb}, indent=1))


def outcome(value):
    if isinstance(value, Exception):
        raise value
    return value


def seed_jobs(fit, codes, pool):
    """The model runs on the worst seeds' DAC tables, submitted to the pool.

    Each N runs on the seed with the largest tracking step, with its lock
    across the largest step of the cells the locked loop dithers across, and
    one noiseless run at N = 24 walks the lock across the worst re-centring of
    the seed whose re-centrings err most.
    """
    from model.runs import RECENTRE_START, dithered_cell, loop_figures_across, nearest_band, recentring_run
    from model.plant import Engine

    seed = fit.dac.worst_seed
    if seed is None:
        raise FitError("the fit has no DAC tables at the mismatch samples")
    table = fit.dac.table(seed)
    cell = dithered_cell(table)
    engine = Engine(fit, JITTER_NDIV, noise=False, dac_seed=seed)
    runs = {}
    for ndiv in NDIVS:
        if ndiv in codes:
            band, _, gain = codes[ndiv][:3]
            # the coarse code at which the band passes N fref across the cell, for the least extra current
            column = engine.band_table[band, :, cell]
            coarse = int(np.argmin(np.abs(column - ndiv * fit.fref_hz)))
            runs[ndiv] = pool.submit(loop_figures_across, fit, ndiv, band, gain, (coarse, cell), seed)
    recentre_seed = worst_recentring_seed(fit.dac.seeds)
    recentre_table = fit.dac.table(recentre_seed)
    worst = recentre_table.worst_recentring()
    recentre_engine = Engine(fit, JITTER_NDIV, noise=False, dac_seed=recentre_seed)
    band = nearest_band(recentre_engine, JITTER_NDIV, (worst, RECENTRE_START))
    gain = codes[JITTER_NDIV][2] if JITTER_NDIV in codes else 16
    runs["recentre"] = pool.submit(recentring_run, fit, JITTER_NDIV, band, gain, worst, recentre_seed)
    return {"seed": seed, "table": table, "cell": cell, "recentre_seed": recentre_seed,
            "recentre_table": recentre_table, "recentre_coarse": worst, "recentre_band": band,
            "runs": runs}


def seed_report(fit, codes, jobs):
    """Prints the figures at the worst seed's table."""
    seed, table, cell = jobs["seed"], jobs["table"], jobs["cell"]
    print(f"dac_seed = {seed}")
    say("seed_step_lsb", table.largest_step_lsb())
    print(f"seed_step_cell = {table.largest_step_at() - 1}")
    print(f"seed_cell = {cell}")
    say("seed_cell_lsb", table.track_steps_lsb()[cell])
    peaking, figures = {}, {}
    for ndiv in NDIVS:
        if ndiv not in jobs["runs"]:
            continue
        result, extra = jobs["runs"][ndiv].result()
        figures[ndiv] = result
        peaking[ndiv] = peaking_db(result.trimmed)
        say(f"seed_extra_{ndiv}_ua", extra * 1e6)
        say(f"seed_peaking_{ndiv}_db", peaking[ndiv])
    say("seed_peaking_db", max(peaking.values()))

    result = figures[JITTER_NDIV]
    band, _, gain = codes[JITTER_NDIV][:3]
    linear = LinearLoop(fit, JITTER_NDIV, band, result.state, gain, result.step_lsb, result.sigma_v,
                        dac_seed=seed)
    shares = linear.jitter_s()
    total = math.sqrt(sum(value ** 2 for value in shares.values()) + result.limit_cycle_s ** 2)
    say("seed_limit_cycle_ps", result.limit_cycle_s * 1e12)
    say("seed_jitter_ps", total * 1e12)

    recentre = jobs["runs"]["recentre"].result()
    print(f"seed_recentre_seed = {jobs['recentre_seed']}")
    print(f"seed_recentre_coarse = {jobs['recentre_coarse']}")
    print(f"seed_recentre_band = {jobs['recentre_band']}")
    say("seed_recentre_error_lsb", jobs["recentre_table"].recentring_error_lsb()[jobs["recentre_coarse"]])
    say("seed_recentre_ps", recentre.excursion_s * 1e12)
    print(f"seed_lock_lost = {int(recentre.lock_lost)}")


def run(fit, folder, codes, failures):
    """Prints the figures of every N that locks; the summary figures need all three.

    Failures are collected, so that one N that does not lock still leaves the
    figures of the others in the log, and raised together at the end.
    """
    from model.runs import loop_figures

    started = time.monotonic()
    log(f"fit: {fit.generated_by}; corner {fit.corner.name}, {fit.view}")
    engine_run = fit.worst_offset()
    print(f"comparator_run = {engine_run}")
    say("comparator_offset_mv", fit.comparator.offset_v[engine_run] * 1e3)

    # the model runs of every N, at both last steps and on the worst seed's table, in processes
    # side by side
    with ProcessPoolExecutor(max_workers=2 * len(codes) or 1) as pool:
        runs = {(ndiv, fine): pool.submit(loop_figures, fit, ndiv, *codes[ndiv][:3], fine_step=fine)
                for ndiv in NDIVS if ndiv in codes for fine in (True, False)}
        seeded = seed_jobs(fit, codes, pool)
        outcomes = {}
        for key, future in runs.items():
            try:
                outcomes[key] = future.result()
            except LockError as error:
                outcomes[key] = error

    trimmed, untrimmed, peaking, figures = {}, {}, {}, {}
    for ndiv in NDIVS:
        if ndiv not in codes:
            continue
        band, dac, gain, cold_us = codes[ndiv]
        print(f"band_{ndiv} = {band}")
        print(f"dac_{ndiv} = {dac}")
        print(f"gain_{ndiv} = {gain}")
        if math.isfinite(cold_us):
            say(f"cold_start_{ndiv}_us", cold_us)
        try:
            result = outcome(outcomes[ndiv, True])
        except LockError as error:
            failures.append(f"N = {ndiv}: the model did not lock ({error})")
            continue
        figures[ndiv] = result
        trimmed[ndiv] = bandwidth_hz(result.freq, result.trimmed) / 1e6
        untrimmed[ndiv] = bandwidth_hz(result.freq, result.untrimmed) / 1e6
        peaking[ndiv] = peaking_db(result.trimmed)
        linear = LinearLoop(fit, ndiv, band, result.state, gain, result.step_lsb, result.sigma_v)
        say(f"crossover_{ndiv}_mhz", linear.crossover_hz() / 1e6)
        say(f"bw_{ndiv}_mhz", trimmed[ndiv])
        say(f"bw_untrimmed_{ndiv}_mhz", untrimmed[ndiv])
        say(f"peaking_{ndiv}_db", peaking[ndiv])
        log(f"N = {ndiv} done at {time.monotonic() - started:.0f} s")
    if failures:
        raise LockError("; ".join(failures))

    say("bw_min_mhz", min(trimmed.values()))
    say("bw_max_mhz", max(trimmed.values()))
    say("bw_untrimmed_min_mhz", min(untrimmed.values()))
    say("bw_untrimmed_max_mhz", max(untrimmed.values()))
    say("peaking_db", max(peaking.values()))

    # the 1/8 last step, for comparison with the reset value of 1/64
    coarse = []
    for ndiv in NDIVS:
        result = outcome(outcomes[ndiv, False])
        coarse.append(peaking_db(result.trimmed))
        say(f"peaking_coarse_{ndiv}_db", coarse[-1])
    say("peaking_coarse_db", max(coarse))

    # jitter at 1.2 GHz: each source through the loop linearised about the run's own noise
    result = figures[JITTER_NDIV]
    band, dac, gain, cold_us = codes[JITTER_NDIV]
    linear = LinearLoop(fit, JITTER_NDIV, band, result.state, gain, result.step_lsb, result.sigma_v)
    shares = linear.jitter_s()
    say("comparator_sigma_mv", result.sigma_v * 1e3)
    for name in JITTER_SOURCES:
        say(f"jitter_{name}_ps", shares[name] * 1e12)
    say("limit_cycle_ps", result.limit_cycle_s * 1e12)
    total = math.sqrt(sum(value ** 2 for value in shares.values()) + result.limit_cycle_s ** 2)
    say("jitter_ps", total * 1e12)
    say("jitter_run_ps", result.run_jitter_s * 1e12)
    say("ripple_pp_ps", result.ripple_pp_s * 1e12)
    write_noise(folder, linear, result.limit_cycle_s)
    if math.isfinite(cold_us):
        say("cold_start_us", cold_us)

    seed_report(fit, codes, seeded)
    say("model_wall_s", time.monotonic() - started, 4)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m benches.model")
    parser.add_argument("--fit", help="fit file to use instead of the block benches")
    parser.add_argument("--out", help="run folder with --fit")
    parser.add_argument("--codes", nargs="+", metavar="N:BAND,DAC,GAIN",
                        help="codes to use instead of the logic's cold start")
    args = parser.parse_args(argv)

    if args.fit:
        if not args.out:
            raise MeasureError("--fit needs --out")
        folder = Path(args.out)
        folder.mkdir(parents=True, exist_ok=True)
        fit_path = folder / "fit.json"
        if Path(args.fit).resolve() != fit_path.resolve():
            shutil.copyfile(args.fit, fit_path)
        log("fit given on the command line, block benches not run")
    else:
        from .deck import Corner

        corner = Corner.from_environment()
        folder = corner.folder
        fit_path = fit_from_block_benches(corner)
    fit = load_fit(fit_path)

    if args.codes:
        codes, failures = given_codes(args.codes), []
        log("codes given on the command line, cold start not run")
    else:
        codes, failures = cold_starts(fit_path, folder)
    run(fit, folder, codes, failures)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, FitError, LockError, AnalysisError, ImportError) as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
