import os
import re
import threading
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from measure import MeasureError, run_deck
from model.logic import COARSE_TOP, TRACK_CELLS, load_split

from .dac_mirror import held_dac_lines

ROOT = Path(__file__).resolve().parent.parent
FREF = 50e6
TREF = 1 / FREF

# settings of signoff's own runs, kept for decks that this bench writes itself
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

TOP_NETLIST = ROOT / "circuits" / "mixlock.spice"
COSIM_SOURCE = ROOT / "rtl" / "mixlock_cosim.sv"
CODES = ("band", "dac", "gain", "nsel")

# The integral DAC is instantiated beside the analog top: a coarse part and two
# tracking parts, each line driven with its complement. Its code stays 11 bits
# in the logic's registers and presets.
DAC_BITS = 11
DAC_SUPPLY = "dac"
DAC_TRACKING_PARTS = 2
DAC_GROUPS = ("dacc", "daccb", "dact", "dactb")
HELD_PREFIX = "hd"


def write_spiceinit(folder):
    """The run settings beside a folder's decks, replaced whole.

    Many decks of one folder run side by side, and a rewrite in place was once
    read empty by a run that started during it (Design failures, "A run
    started while its settings were rewritten").
    """
    path = Path(folder) / ".spiceinit"
    if path.is_file() and path.read_text() == SPICEINIT:
        return
    partial = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    partial.write_text(SPICEINIT)
    os.replace(partial, path)


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                 "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


def bits(value, width):
    if not 0 <= value < 1 << width:
        raise MeasureError(f"code {value} does not fit {width} bits")
    return [(value >> index) & 1 for index in range(width)]


def subckt_ports(path, name):
    """Port names of a subcircuit, read from its .subckt line and continuations."""
    lines = Path(path).read_text().splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise MeasureError(f"{path}: no subcircuit {name}")


def netlist_view(path):
    """Which blocks of a netlist that signoff wrote are extracted, as the view to record with its figures.

    signoff heads each extracted subcircuit with a line such as '* ring, extracted by Magic'.
    """
    text = Path(path).read_text()
    if ".subckt" not in text.lower():
        raise MeasureError(f"{path}: no subcircuit")
    extracted = sorted({line[1:].split(",")[0].strip() for line in text.splitlines()
                        if line.startswith("*") and line.rstrip().endswith(", extracted by Magic")})
    if not extracted:
        return "schematic"
    return f"{', '.join(extracted)} extracted (capacitance), other blocks schematic"


@cache
def top_ports():
    return tuple(subckt_ports(TOP_NETLIST, "mixlock"))


def block_instance(block, label, nets=None):
    """One block of circuits/, each port on the net of its own name unless renamed."""
    nets = nets or {}
    ports = subckt_ports(ROOT / "circuits" / f"{block}.spice", block)
    unknown = set(nets) - set(ports)
    if unknown:
        raise MeasureError(f"block {block} has no port {', '.join(sorted(unknown))}")
    pins = [nets.get(port, "0" if port == "vss" else port) for port in ports]
    return f"x{label} {' '.join(pins)} {block}"


def supplies():
    """Block names of the separate supplies: the analog top's pins, then the DAC's."""
    return [*[port[len("vdd_"):] for port in top_ports() if port.startswith("vdd_")], DAC_SUPPLY]


def _bus(ports, prefix, where):
    indices = sorted(int(match[1]) for port in ports if (match := re.fullmatch(rf"{prefix}(\d+)", port)))
    if not indices or indices != list(range(len(indices))):
        raise MeasureError(f"{where} has no whole {prefix} bus: bits {indices}")
    return len(indices)


@cache
def code_width(prefix):
    """Width of a code: the DAC's register, or a bus on the analog top from its ports prefix0, prefix1, ..."""
    if prefix == "dac":
        return DAC_BITS
    return _bus(top_ports(), prefix, "analog top")


def code_nets(prefix, msb_first=False):
    """Nets of a code's bits, as the logic's registers and presets hold it."""
    nets = [f"{prefix}{index}" for index in range(code_width(prefix))]
    return nets[::-1] if msb_first else nets


@cache
def dac_shape():
    """Coarse lines of the DAC and cells of its whole tracking part, from the two subcircuits."""
    coarse = _bus(subckt_ports(ROOT / "circuits" / "dac.spice", "dac"), "c", "dac")
    cells = _bus(subckt_ports(ROOT / "circuits" / "dactrack.spice", "dactrack"), "t", "dactrack")
    if (1 << coarse) - 1 != COARSE_TOP or DAC_TRACKING_PARTS * cells != TRACK_CELLS:
        raise MeasureError(f"DAC of {coarse} coarse lines and {DAC_TRACKING_PARTS} x {cells} cells "
                           f"does not match the logic's split")
    return coarse, DAC_TRACKING_PARTS * cells


def dac_nets(msb_first=False):
    """The DAC's lines in the co-simulation's groups: coarse, its complement, tracking, its complement."""
    coarse, cells = dac_shape()
    nets = []
    for group in DAC_GROUPS:
        width = coarse if group.startswith("dacc") else cells
        indices = range(width - 1, -1, -1) if msb_first else range(width)
        nets += [f"{group}{index}" for index in indices]
    return nets


def line_nets(code, msb_first=False):
    """Nets that carry a code to the analog side: the DAC's lines, or the code's bits."""
    return dac_nets(msb_first) if code == "dac" else code_nets(code, msb_first)


def dac_levels(code):
    """Level (0 or 1) of every DAC line at a code, split as the logic loads it."""
    bits(code, DAC_BITS)
    coarse, track = (int(value) for value in load_split(code))
    width, cells = dac_shape()
    levels = {}
    for index in range(width):
        levels[f"dacc{index}"] = (coarse >> index) & 1
        levels[f"daccb{index}"] = 1 - levels[f"dacc{index}"]
    for index in range(cells):
        levels[f"dact{index}"] = int(index < track)
        levels[f"dactb{index}"] = 1 - levels[f"dact{index}"]
    return levels


# ngspice's Verilator shim reads and writes a port's bit i as (1 << i) on an int, so
# bit 31 and above of a port come out wrong without a message
COSIM_PORT_BITS = 31


@cache
def cosim_widths():
    """Widths of the co-simulation wrapper's stimulus and response vectors.

    Each vector may be split into numbered ports of at most 31 bits
    (response_0, response_1, ...), declared top part first, an order that
    vlnggen keeps.
    """
    text = COSIM_SOURCE.read_text()
    widths = {}
    for name in ("stimulus", "response"):
        ports = re.findall(rf"(?:input|output)\s+logic\s*\[(\d+):0\]\s*({name}(?:_\d+)?)\b", text)
        if not ports:
            raise MeasureError(f"{COSIM_SOURCE.name}: no {name} vector")
        wide = [port for msb, port in ports if int(msb) + 1 > COSIM_PORT_BITS]
        if wide:
            raise MeasureError(f"{COSIM_SOURCE.name}: port {wide[0]} is wider than "
                               f"{COSIM_PORT_BITS} bits, which ngspice's co-simulation misreads")
        widths[name] = sum(int(msb) + 1 for msb, _ in ports)
    return widths


def code_sources(corner, code, value, prefix=None):
    """Constant inputs of a code as supply-level sources.

    Without a prefix these are the code's lines on the analog side, the
    DAC's 140 split as the logic loads the code. With one they are the code's
    bits on nets prefix0, prefix1, ..., LSB first, as the logic's presets take it.
    """
    if prefix is None and code == "dac":
        return [f"v{net} {net} 0 {level * corner.vdd}" for net, level in dac_levels(value).items()]
    prefix = prefix or code
    return [f"v{prefix}{index} {prefix}{index} 0 {bit * corner.vdd}"
            for index, bit in enumerate(bits(value, code_width(code)))]


def dac_instance():
    """The DAC beside the analog top: its coarse part and two tracking parts on one output and dump."""
    coarse, cells = dac_shape()
    part = cells // DAC_TRACKING_PARTS
    shared = {"iout": "ctl", "vdd": f"vdd_{DAC_SUPPLY}"}
    lines = [block_instance("dac", "dac", {**shared, **{f"c{index}": f"dacc{index}" for index in range(coarse)},
                                           **{f"cb{index}": f"daccb{index}" for index in range(coarse)}})]
    for number in range(DAC_TRACKING_PARTS):
        cells_of = {f"t{index}": f"dact{number * part + index}" for index in range(part)}
        cells_of.update({f"tb{index}": f"dactb{number * part + index}" for index in range(part)})
        lines.append(block_instance("dactrack", f"track{number}", {**shared, **cells_of}))
    return lines


def top_instance(corner, held_dac=None):
    """The analog top and the DAC, with ammeters on every block's supply and on the fine current.

    With held_dac a code, the DAC is replaced by kit-device mirrors of its
    current at that code (benches/dac_mirror.py), and it has no lines to drive.
    """
    pins = ["0" if port == "vss" else port for port in top_ports()]
    if held_dac is None:
        dac = dac_instance()
    else:
        dac = held_dac_lines(held_dac, "ctl", vbt="vbt", vdd=f"vdd_{DAC_SUPPLY}", vss="0",
                             prefix=HELD_PREFIX, switch_gate="0")
    lines = [
        f"vdd vdd 0 {corner.vdd}",
        *[f"vs_{name} vdd vdd_{name} 0" for name in supplies()],
        "vs_fine ifine ctl 0",
        f"xtop {' '.join(pins)} mixlock",
        *dac,
        "* spine input of the core clock tree",
        "cspine clk_out 0 500f",
        "* counter and logic inputs",
        "ccnt cnt_clk 0 5f",
        "ccmp cmp 0 5f",
        "crefc refc 0 5f",
    ]
    return lines


@dataclass(frozen=True)
class Reference:
    """The reference pin's drive, shared by every run of the loop.

    Edge times are taken at the middle of each ramp, and edge is the full
    ramp from 0 V to the supply.
    """
    duty: float = 0.5
    edge: float = 100e-12
    impedance: float = 50.0

    def __post_init__(self):
        if not 0 < self.edge < self.duty * TREF < TREF - self.edge:
            raise MeasureError(f"reference of {self.duty:.0%} duty and {self.edge * 1e12:.0f} ps edges "
                               f"does not fit its period")
        if not self.impedance > 0:
            raise MeasureError(f"reference source impedance {self.impedance} ohm")

    @property
    def high(self):
        """Time from the middle of a rising edge to the middle of the next falling edge."""
        return self.duty * TREF

    @property
    def lead(self):
        """Time from the start of a ramp to its middle."""
        return self.edge / 2

    def pwl(self, rising, stop, vdd):
        """The pin's source with a rising edge at each of the given times, and its impedance."""
        points = [(0.0, 0.0)]
        for time in rising:
            if time + self.high + self.edge >= stop:
                break
            if time - self.lead <= points[-1][0]:
                raise MeasureError(f"reference edge at {time * 1e9:.3f} ns overlaps the one before")
            fall = time + self.high
            points += [(time - self.lead, 0.0), (time + self.lead, vdd),
                       (fall - self.lead, vdd), (fall + self.lead, 0.0)]
        points.append((stop, 0.0))
        text = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
        return [f"vrefpin refpin 0 pwl({text})", f"rrefpin refpin ref {self.impedance:g}"]

    def pulse(self, vdd, start):
        """Values of a pulse source of the same shape whose first ramp starts at start (s or text)."""
        start = start if isinstance(start, str) else f"{start:.6e}"
        return (f"0 {vdd} {start} {self.edge:.4e} {self.edge:.4e} {self.high - self.edge:.6e} "
                f"{TREF:.6e}")


REFERENCE = Reference()


def reference_pwl(rising, stop, vdd):
    return REFERENCE.pwl(rising, stop, vdd)


# At the fast corner gmin stepping on the whole analog top hands back a state
# with the DAC's input inverters at mid-rail and 117 mA of supply current. With
# it off, ngspice goes from Newton steps to source stepping, which finds the
# right state at tt and slow.
OP_OPTIONS = "gminsteps=0"

# At the fast corner source stepping fails, and ngspice's pseudo-transient
# fallback, 10 us long by default, ran for more than ten minutes on the muted top
# or ended with the vbt filter unsettled. The fallback is cut to 10 ns, and its
# result is refused, so that a power-up run serves instead.
OP_TRANSIENT = "optran 1 0 1 1n 10n 0"
PSEUDO_TRANSIENT = "operating point from ngspice's transient fallback"
POWER_UP = 0.6e-6


# Device bypass (bypass=1) stays off, as in ngspice's default: with it, the bias's
# threshold loop wandered by about 2 mV at slow, which moved the ring by about
# 2 MHz and the locked loop's phase by about 80 ps (doc/failures.rst).
def write_deck(corner, name, title, body, control, options=""):
    folder = corner.folder
    write_spiceinit(folder)
    text = "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'circuits' / 'mixlock.spice'}",
        *body,
        f".options method=trap {options}".rstrip(),
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
        "",
    ])
    (folder / name).write_text(text)
    return name


def simulate(corner, name, title, body, control, options="", counted=True):
    deck = write_deck(corner, name, title, body, control, options)
    return run_deck(deck, corner.folder, counted=counted)


def require(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"figures missing from the run: {', '.join(missing)}")
    return [figures[name] for name in names]


def operating_point(corner, name, body):
    """Node voltages of a deck's operating point.

    When Newton's method fails, ngspice falls back to a short transient of its
    own, which ends before slow nodes such as the bias's filtered vbt line have
    settled (19 mV off across the filter resistor at fast). Such a result is
    refused, with PSEUDO_TRANSIENT in the message.
    """
    deck = write_deck(corner, name, f"mixlock operating point {name}", body,
                      [OP_TRANSIENT, "op", "print all"], OP_OPTIONS)
    text = (corner.folder / deck).with_suffix(".log")
    run_deck(deck, corner.folder)
    log = text.read_text()
    if "Transient op started" in log:
        raise MeasureError(f"{text}: {PSEUDO_TRANSIENT}")
    voltages = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and all(
                character.isalnum() or character in "_." for character in fields[0]):
            voltages[fields[0]] = float(fields[2])
    if not voltages:
        raise MeasureError(f"{text}: no node voltages printed")
    return voltages


def powered_state(corner, name, body):
    """Node voltages at the end of a power-up run: the supply ramps from 0 V in 20 ns.

    Node names are the ones ``print all`` gives after an operating point.
    """
    ramped = [f"vdd vdd 0 pwl(0 0 20n {corner.vdd})" if line.startswith("vdd vdd 0 ") else line
              for line in body]
    ramped.append("ikick xtop.p1 0 pulse(0 200u 30n 20p 20p 200p 1)")
    control = ["set filetype=ascii", f"tran 20p {POWER_UP:.4e} {POWER_UP - 1e-9:.4e} 16p uic",
               f"write {name}.raw"]
    write_deck(corner, f"{name}.sp", f"mixlock power-up {name}", ramped, control)
    run_deck(f"{name}.sp", corner.folder)
    lines = (corner.folder / f"{name}.raw").read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[start:start + count]]
        values = lines.index("Values:") + 1
        points = [line.split() for line in lines[values:] if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{name}.raw: not an ngspice ASCII raw file") from None

    # the last point: its index line carries the first value
    last = [float(field) for row in points[-count:] for field in row[-1:]]
    if len(last) != count or names[0] != "time":
        raise MeasureError(f"{name}.raw: {len(last)} values for {count} vectors")
    voltages = {}
    for vector, value in zip(names, last):
        net = re.fullmatch(r"v\((.+)\)", vector)[1] if vector.startswith("v(") else vector
        if "#" not in net and net != "time" and not net.startswith("i("):
            voltages[net] = value
    return voltages


def top_guess(corner, name, codes):
    """Node voltages of the muted top at the given codes, as .ic lines for a run with uic.

    The nets driven by the run's own sources (codes, trims, reference) are left
    out, and one ring node is pulled low to kick the ring out of its balanced
    operating point.
    """
    body = [
        *top_instance(corner),
        "vrefpin ref 0 0",
        *[line for code in CODES for line in code_sources(corner, code, codes[code])],
        f"vmute mute 0 {corner.vdd}",
        "vtrim_p trim_p 0 0",
        "vtrim_m trim_m 0 0",
    ]
    try:
        voltages = operating_point(corner, f"{name}.sp", body)
        voltages["xtop.p1"] = 0.0
    except MeasureError as error:
        if PSEUDO_TRANSIENT not in str(error):
            raise
        voltages = powered_state(corner, f"{name}_power_up", body)
    driven = {"ref", "refpin", "trim_p", "trim_m", *[net for code in CODES for net in line_nets(code)]}
    return [f".ic v({net})={value:.6g}" for net, value in sorted(voltages.items()) if net not in driven]


def held_guess(guess):
    """A top_guess for a deck whose DAC is held (top_instance with held_dac).

    The DAC's own nodes are left out, and the mirror's reference chain starts
    where the DAC's does.
    """
    kept, found = [], {}
    own = re.compile(r"\.ic v\((xdac\.|xtrack\d+\.|dump\)|vbf\))")
    for line in guess:
        match = re.fullmatch(r"\.ic v\((xdac\.nr|vbf)\)=(.+)", line)
        if match:
            found[match[1]] = match[2]
        if not own.match(line):
            kept.append(line)
    if set(found) != {"xdac.nr", "vbf"}:
        raise MeasureError("the guess gives no voltage on the DAC's reference chain (xdac.nr, vbf)")
    return [*kept, f".ic v({HELD_PREFIX}nr)={found['xdac.nr']}", f".ic v({HELD_PREFIX}vbf)={found['vbf']}"]
