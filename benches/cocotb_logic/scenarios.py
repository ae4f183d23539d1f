import json
import os

import cocotb
from cocotb.triggers import RisingEdge

from model import Plant, load_fit

from .analysis import falling_index
from .harness import (ADDR_BAND, ADDR_CODE, ADDR_CONTROL, ADDR_COUNT, ADDR_DAC, ADDR_GAIN,
                      ADDR_NSEL, ADDR_RESULT, ADDR_STATUS, NSEL, TRIM_ROWS, Bench)

POLLED = (ADDR_STATUS, ADDR_COUNT, ADDR_STATUS, ADDR_CODE)
TRACK = 0x1
CALIBRATE = 0x2
FINE_STEP = 0x4


async def until(bench, done, limit):
    """Advance one reference cycle at a time until done() or limit cycles; returns the cycles taken."""
    for count in range(limit):
        if done():
            return count
        await RisingEdge(bench.dut.clk)
    return limit


def held(bench, name, value, cycles):
    column = bench.trace.rows[name]
    return len(column) >= cycles and all(item == value for item in column[-cycles:])


async def settle_calibration(bench, job):
    """Run until the loop has held lock, cal_fail has held, or the muted calibration has closed."""
    hold = job.get("hold", 200)
    stop = job.get("stop", "lock")
    rows = bench.trace.rows

    def done():
        if held(bench, "cal_fail", 1, 100):
            return True
        if stop == "close":
            return falling_index(rows["mute"], bench.marks["release"]) is not None
        if stop == "trim":
            return len(rows["trim_test"]) > TRIM_ROWS and all(rows["trim_test"][-TRIM_ROWS:])
        return held(bench, "locked", 1, hold)

    return await until(bench, done, job["max_cycles"])


async def calibrate(bench, job):
    poller = cocotb.start_soon(bench.poll(POLLED))
    await settle_calibration(bench, job)
    bench.polling = False
    await poller
    await bench.read(ADDR_RESULT)


async def enter_track(bench, job):
    await bench.write(ADDR_BAND, job["band"])
    await bench.write(ADDR_DAC, job["dac"])
    await bench.write(ADDR_GAIN, job["gain"])
    await bench.write(ADDR_NSEL, NSEL[job["ndiv"]])
    await bench.write(ADDR_CONTROL, TRACK | (FINE_STEP if job.get("fine_step") else 0))


async def track(bench, job):
    await enter_track(bench, job)
    if "lag_s" in job:
        # leave the track state to hold the register codes muted, then set the phase and enter again;
        # a reference delayed by s moves the divided edge s earlier against it
        await bench.write(ADDR_CONTROL, 0)
        await bench.cycles(16)
        bench.plant.shift_reference(bench.trace.last("error_s") - job["lag_s"])
        bench.marks["entry"] = len(bench.trace)
        await bench.write(ADDR_CONTROL, TRACK)
    poller = cocotb.start_soon(bench.poll(POLLED))
    await bench.cycles(job["cycles"])
    bench.polling = False
    await poller


async def loss(bench, job):
    """Lock, step the reference period, wait, then restart calibration through the register port."""
    poller = cocotb.start_soon(bench.poll(POLLED))
    await settle_calibration(bench, job)
    bench.marks["step"] = len(bench.trace)
    bench.offset_ps = job["offset_ps"]
    await bench.cycles(job["step_cycles"])
    bench.polling = False
    await poller
    bench.marks["calibrate"] = len(bench.trace)
    await bench.write(ADDR_CONTROL, CALIBRATE)
    poller = cocotb.start_soon(bench.poll(POLLED))
    await settle_calibration(bench, job)
    bench.polling = False
    await poller


def recent_code(bench, rows=8):
    codes = [code for code in bench.trace.rows["dac"][-rows:] if code is not None]
    return sum(codes) / len(codes) if codes else None


async def drift(bench, job):
    """Enter the track state and hold until lock has held, then walk the locked code to each goal
    in turn by the reference period, a picosecond every cycles_per_ps cycles, holding after each."""
    await enter_track(bench, job)
    await until(bench, lambda: held(bench, "locked", 1, job["hold"]), job["max_cycles"])
    bench.marks["ramp"] = len(bench.trace)
    bench.marks["legs"] = []
    for goal in job["goals"]:
        start = recent_code(bench)
        rising = start is not None and goal > start
        reached = False
        for cycle in range(job["leg_cycles"]):
            code = recent_code(bench)
            reached = code is not None and (code >= goal if rising else code <= goal)
            if reached:
                break
            # a shorter reference period asks for a faster ring and a higher code
            if cycle % job["cycles_per_ps"] == 0:
                bench.offset_ps += -1 if rising else 1
            await RisingEdge(bench.dut.clk)
        bench.marks["legs"].append([goal, len(bench.trace), int(reached)])
        await bench.cycles(job["hold"])


async def activity(bench, job):
    """Calibrate with the port polled as in the calibration cases, then hold lock with the port idle."""
    poller = cocotb.start_soon(bench.poll(POLLED))
    await until(bench, lambda: len(bench.trace) > 0 and bench.trace.last("locked") == 1, job["max_cycles"])
    bench.polling = False
    await poller
    await bench.cycles(job["lock_cycles"])


SCENARIOS = {"calibrate": calibrate, "track": track, "loss": loss, "drift": drift, "activity": activity}


async def run_job(bench, job):
    fit = load_fit(job["fit"])
    plant = Plant(fit, job["ndiv"], seed=job["seed"], noise=job.get("noise", True))
    bench.attach(plant)
    bench.offset_ps = 0
    bench.read_delay_ps = job.get("read_delay_ps", 0)
    bench.marks = {}
    if job.get("gate_shift_s"):
        plant.shift_reference(job["gate_shift_s"])
    release = await bench.reset()
    bench.marks["release"] = len(bench.trace)
    if job["kind"] not in ("track", "drift"):
        await bench.write(ADDR_NSEL, NSEL[job["ndiv"]])
    await SCENARIOS[job["kind"]](bench, job)
    return {"name": job["name"], "release_ps": release, "trace": bench.trace.rows,
            "reads": bench.reads, "marks": bench.marks}


@cocotb.test()
async def jobs(dut):
    """Every job of the list in MIXLOCK_JOBS, results into MIXLOCK_RESULTS."""
    with open(os.environ["MIXLOCK_JOBS"]) as handle:
        job_list = json.load(handle)
    bench = Bench(dut)
    bench.start()
    results = []
    for number, job in enumerate(job_list, 1):
        results.append(await run_job(bench, job))
        results[-1]["unknown_cycles"] = bench.unknown
        dut._log.info("job %d of %d done: %s, %d cycles", number, len(job_list), job["name"], len(bench.trace))
    with open(os.environ["MIXLOCK_RESULTS"], "w") as handle:
        json.dump(results, handle)
