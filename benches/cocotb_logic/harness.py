import math

import cocotb
from cocotb.triggers import FallingEdge, Lock, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from .analysis import dac_state

TREF_PS = 20000
CMP_DELAY_PS = 2000
RESET_CYCLES = 4
# rows of trim_test activity after which the interpolated preset is on dac
TRIM_ROWS = 4

ADDR_CONTROL = 0x0
ADDR_BAND = 0x1
ADDR_DAC = 0x2
ADDR_GAIN = 0x3
ADDR_NSEL = 0x4
ADDR_STATUS = 0x5
ADDR_CODE = 0x6
ADDR_RESULT = 0x7
ADDR_COUNT = 0x8

NSEL = {16: 0, 20: 1, 24: 2}
OUTPUTS = ("band", "dac_coarse", "dac_coarse_b", "dac_track", "dac_track_b", "gain", "nsel", "mute", "trim_test",
           "locked", "cal_fail")


def read(handle):
    value = handle.value
    try:
        return int(value)
    except ValueError:
        return None


class Trace:
    """One row per reference cycle, taken just after its rising edge.

    The codes are those driven for the period that the edge opens; cmp and
    error_s are the plant's decision and edge error at the edge that closes it.
    coarse and track are the DAC state that the lines carry (track the cells
    on), dac its code, and lines_ok whether the lines are a valid state; code
    is the accumulator's own code where the simulation shows it.
    """

    FIELDS = ("time_ps", *OUTPUTS, "coarse", "track", "dac", "lines_ok", "code", "cmp", "error_s", "f_vco_hz",
              "edges")

    def __init__(self):
        self.rows = {name: [] for name in self.FIELDS}

    def add(self, **row):
        for name in self.FIELDS:
            self.rows[name].append(row[name])

    def __len__(self):
        return len(self.rows["time_ps"])

    def last(self, name):
        return self.rows[name][-1]


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.plant = None
        self.trace = Trace()
        self.reads = []
        self.unknown = 0
        self.offset_ps = 0
        self.apb = Lock()
        self.polling = False
        self.marks = {}
        self.idle_since = None
        # a netlist whose flip-flops switch a picosecond after their clock is read a little later
        self.read_delay_ps = 0

    # clocks and plant

    def start(self):
        dut = self.dut
        dut.clk.value = 0
        dut.cnt_clk.value = 0
        dut.cmp.value = 0
        dut.rst_n.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        # the accumulator's code is read beside the lines in the RTL; a netlist has no such net
        try:
            self.code = dut.code
        except AttributeError:
            self.code = None
        cocotb.start_soon(self._clock_loop())

    def attach(self, plant):
        self.plant = plant
        self.trace = Trace()
        self.reads = []

    async def _clock_loop(self):
        dut = self.dut
        now = get_sim_time("ps") + TREF_PS
        await Timer(TREF_PS, "ps")
        carry = []
        decision = 0
        while True:
            dut.clk.value = 1
            delay = self.read_delay_ps
            if delay:
                await Timer(delay, "ps")
            await ReadOnly()
            codes = {name: read(getattr(dut, name)) for name in OUTPUTS}
            if any(value is None for value in codes.values()):
                self.unknown += 1
            coarse, track, valid = dac_state(codes["dac_coarse"], codes["dac_coarse_b"], codes["dac_track"],
                                             codes["dac_track_b"])
            dac = 32 * coarse + track if track is not None else None
            plant = self.plant
            period = TREF_PS + self.offset_ps
            events = [(now + CMP_DELAY_PS, "cmp", decision), (now + period // 2, "clk", 0)]
            if plant is None:
                carry = []
                out = None
            else:
                if self.offset_ps:
                    plant.shift_reference(self.offset_ps * 1e-12)
                out = plant.cycle(codes["band"] or 0, (coarse or 0, track or 0), codes["gain"] or 0,
                                  1 if codes["mute"] is None else codes["mute"],
                                  {1: 1, 2: -1}.get(codes["trim_test"], 0))
                events += self._cnt_events(now, period, out.cnt_edges, carry)
                carry = [event for event in events if event[0] >= now + period]
                events = [event for event in events if event[0] < now + period]
                decision = int(out.cmp)
            self.trace.add(time_ps=now, **codes, coarse=coarse, track=track, dac=dac, lines_ok=int(valid),
                           code=read(self.code) if self.code is not None else None,
                           cmp=decision if out else None,
                           error_s=out.error_s if out else math.nan,
                           f_vco_hz=out.f_vco_hz if out else math.nan,
                           edges=len(out.cnt_edges) if out else 0)

            await Timer(1, "ps")
            elapsed = now + delay + 1
            events.sort(key=lambda event: event[0])
            for time_ps, signal, value in events:
                if time_ps > elapsed:
                    await Timer(time_ps - elapsed, "ps")
                    elapsed = time_ps
                getattr(dut, signal).value = value
            await Timer(now + period - elapsed, "ps")
            now += period

    @staticmethod
    def _cnt_events(start, period, edges, carry):
        """Rising cnt_clk edges at the plant's times, falling edges halfway to the next."""
        rising = [start + max(1, round(edge * 1e12)) for edge in edges]
        events = [event for event in carry]
        if rising:
            events = [event for event in events if event[0] < rising[0]]
        spacing = (rising[-1] - rising[0]) / (len(rising) - 1) if len(rising) > 1 else period / 2
        for index, time_ps in enumerate(rising):
            following = rising[index + 1] if index + 1 < len(rising) else time_ps + spacing
            events.append((time_ps, "cnt_clk", 1))
            events.append((time_ps + max(1, round((following - time_ps) / 2)), "cnt_clk", 0))
        return events

    # reset and register port

    async def reset(self):
        """Hold reset for a few cycles and release it 3 ns after a falling edge; returns the release time."""
        self.dut.rst_n.value = 0
        for _ in range(RESET_CYCLES):
            await RisingEdge(self.dut.clk)
        await FallingEdge(self.dut.clk)
        await Timer(3000, "ps")
        self.dut.rst_n.value = 1
        return get_sim_time("ps")

    async def _setup_edge(self):
        """Start a transfer on the falling edge that ended the last one, so transfers run back to back."""
        if self.idle_since != get_sim_time("ps"):
            await FallingEdge(self.dut.clk)

    async def write(self, address, data):
        async with self.apb:
            dut = self.dut
            await self._setup_edge()
            dut.psel.value = 1
            dut.pwrite.value = 1
            dut.paddr.value = address
            dut.pwdata.value = data
            await FallingEdge(dut.clk)
            dut.penable.value = 1
            await FallingEdge(dut.clk)
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0
            self.idle_since = get_sim_time("ps")

    async def read(self, address):
        async with self.apb:
            dut = self.dut
            await self._setup_edge()
            dut.psel.value = 1
            dut.pwrite.value = 0
            dut.paddr.value = address
            await FallingEdge(dut.clk)
            dut.penable.value = 1
            await Timer((TREF_PS + self.offset_ps) // 2 - 500, "ps")
            await ReadOnly()
            value = read(dut.prdata)
            time_ps = get_sim_time("ps")
            await FallingEdge(dut.clk)
            dut.psel.value = 0
            dut.penable.value = 0
            self.idle_since = get_sim_time("ps")
            self.reads.append((time_ps, address, value))
            return value

    async def poll(self, addresses):
        """Read the given registers in turn for as long as polling is set."""
        self.polling = True
        while self.polling:
            for address in addresses:
                await self.read(address)

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)
