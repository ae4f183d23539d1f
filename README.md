# suksa-mixlock

suksa-mixlock is a core-clock PLL for SKY130. It multiplies a 50 MHz reference by N = 16, 20 or 24 and delivers 0.8, 1.0 or 1.2 GHz through its own duty-cycle corrector into a 500 fF clock-spine input, from 1.8 V ± 5 % over -40 to 125 °C. The loop has no charge pump. A Gilbert-cell mixer compares the reference with the divided clock and settles at quadrature. Its output drives a continuous proportional path (feedback amplifier with a twin-T null at 100 MHz, RC poles and a V-to-I converter with a 5-bit floating-point gain code) into a current-starved ring, and an integral path in which an integrate-and-dump and a clocked comparator step a digital accumulator that drives an 11-bit current DAC. The ring and the DAC take a temperature-compensated current from the bias. After reset the logic calibrates the loop by counting the oscillator: band search, DAC preset, gain trim, two counts and corrections after the trim, then close and lock.

```
 ref ─► refbuf ─┬──────────► mixer ─┬─► amp + twin-T + RC ─► v2i ─────┐ fine current
                │              ▲    └─► intdump ─► comparator ──┐     │
                │              │ div, div_b                cmp  │     ▼
                │   div456 ◄── div2 ◄── div2 ◄── outbuf ◄── ring ◄── control current sum
                │     ▲ nsel     │ cnt_clk         │          ▲ band[3:0]  ▲
                ▼     │          ▼                 │          │            │
  logic: sequencer, counter, gain trim, accumulator, lock detect, registers ─── dac ◄── dac[10:0]
                                                   ▼
                                       dcc ─► clk_out (500 fF spine input)
  bias: vbn, vbp (beta multiplier) and vbt (temperature-compensated, ring and DAC)
```

## Results

Every figure below is schematic or model; no layout is extracted yet. Each names the run that made it. Model figures come from the edge-by-edge loop model fitted to block benches at the same corner (`doc/model.rst`), and jitter is an estimate from simulated sensitivities and device noise, not from a noisy transient.

### Loop (schematic)

The specification lets two runs stand in for the whole transistor loop where that takes over 30 minutes a corner, and it does: the `loop` bench runs them (`doc/loop_bench.rst`), and every figure it prints names its run.

- Settling run: the analog top on transistors with the oscillator and dividers behavioural and fitted at the corner, the logic in Verilator co-simulation, from the presets and a 1 ns start error through 1.2 us of settling, a 20-cycle lock window, a 1 ns reference phase step and 30 cycles after it.
- Transistor run: the whole top on transistors, started in lock with a 0.5 ns error, for ten reference cycles after the loop closes, which must show 24 oscillator cycles in every divided cycle and a correction of the right sign; the power comes from it.
- Presets: the codes at which the calibration logic closes the loop around the model fitted at the corner, with the DAC code corrected by a last count on the muted top of the settling run.

Run: the `loop` bench of `.ci/run` on a fresh clone of this release (`signoff run signoff/mixlock.toml`), at 1.2 GHz.

| figure | run | tt | slow | fast | limit |
|---|---|---|---|---|---|
| presets: band, DAC, gain | logic around the model, last count | 4, 1198, 13 | 1, 971, 12 | 8, 1031, 14 | |
| settled within 50 ps after closing | settling | 360 ns | 280 ns | 400 ns | before the lock window (1.2 us) |
| lock error (largest deviation over the lock window) | settling | 3.8 ps | 0.8 ps | 3.2 ps | 100 ps |
| share of up decisions over the lock window | settling | 55 % | 50 % | 50 % | 25 to 75 % |
| preset error against the settled code | settling | 0.39 MHz | 0.35 MHz | 0.40 MHz | 1.5 MHz |
| model against the settling run after the 1 ns step | settling | 3.8 % | 3.6 % | 3.2 % | 20 % |
| spur at 50 / 100 MHz | settling | -73.0 / -64.6 dBc | -72.1 / -53.3 dBc | -60.8 / -42.8 dBc | -30 dBc |
| oscillator cycles a divided cycle, all ten | transistor | 24 | 24 | 24 | 24 |
| phase error five cycles after closing, share of the closing error | transistor | 0.35 | 0.41 | 0.35 | under 0.75 |
| DAC code five cycles after a negative closing error | transistor | -6 LSB | -6 LSB | -6 LSB | falls |
| power, whole loop with corrector and 500 fF spine load | transistor | 5.85 mW | 4.71 mW | 6.84 mW | 16 mW at tt |

![lock transient](doc/plots/lock_transient_tt.png)

The plot is the settling run at tt of a `.ci/run` of this release on a fresh clone of commit c4592d5. The last `.ci/run` of this release, on a fresh clone of commit e0e50e5 with the machine otherwise idle and HOME empty, gave the same figures, ended `SIGNOFF OPEN` (exit 0) with every failure on `signoff/pending`, and took 47.9 minutes against its 60-minute limit (56.6 minutes in the run before). The loop bench took 25, 24 and 28 minutes at tt, slow and fast (31, 29 and 34 before), of which its fit at the corner is about half.

Supply current by block at tt over the transistor run's ten cycles (uA): dcc 1372, ring 750, mixer 293, outbuf 228, dac 209, amp 118, bias 90, v2i 79, div2 pair 50, intdump 21, comparator 19, div456 13, refbuf 8.

The accumulator's code leads its value by two steps in the direction of each decision, so after each halving of the step the integral path's runs stay short, and the 20-cycle lock window reads 50 to 55 % up decisions (`doc/failures.rst`).

The whole transistor loop (`make whole-loop`, over an hour a corner here) is recorded in `doc/loop_bench.rst`. On the circuits and logic of the release before this one it settled within 140 ns at every corner, with 2.0 to 2.4 ps of lock error, 50 to 55 % up decisions, preset errors of 0.27 to 0.99 MHz, model step errors of 4.6 to 6.9 % and 5.20 to 7.00 mW (schematic). It has not been rerun on this release's ring, bias and logic.

### Model

Run: the `model` bench of the same `.ci/run` at each corner (block benches fitted at that corner, then the model). The trimmed gain codes come from the logic's own trim in the cold start, the RTL in Icarus under cocotb around the model.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| band, N = 16 / 20 / 24 | 10 / 6 / 4 | 6 / 3 / 1 | 15 / 12 / 8 | |
| trimmed gain code, N = 16 / 20 / 24 | 11 / 12 / 13 | 9 / 10 / 12 | 11 / 14 / 14 | |
| bandwidth after trim, N = 16 / 20 / 24 | 3.04 / 3.08 / 3.03 MHz | 3.15 / 3.19 / 3.38 MHz | 2.75 / 2.93 / 2.78 MHz | 2.25 to 3.75 MHz |
| bandwidth at gain code 16 (untrimmed) | 3.86 to 4.57 MHz | 4.54 to 5.56 MHz | 3.20 to 3.92 MHz | printed |
| jitter peaking, 1/32 LSB last step (reset value) | 0.45 dB | 0.55 dB | 0.54 dB | 1.5 dB |
| jitter peaking, 1/8 LSB last step | 1.62 dB | 1.66 dB | 1.85 dB | printed |
| cold start to within 100 ps, N = 16 / 20 / 24 | 34.8 / 35.2 / 34.8 us | 35.4 / 35.4 / 34.8 us | 33.9 / 35.6 / 34.9 us | 40 us |
| integrated jitter, 10 kHz to 25 MHz at 1.2 GHz (estimate) | 17.4 ps | 15.6 ps | 19.2 ps | 12 ps (stretch 9) |
| share: control node / ring stages / detector / v2i / DAC / limit cycle / reference | 14.8 / 8.1 / 3.8 / 1.6 / 1.3 / 1.0 / 0.3 ps | 12.0 / 9.2 / 2.5 / 1.8 / 1.2 / 0.9 / 0.3 ps | 16.4 / 7.8 / 5.5 / 1.5 / 1.5 / 1.2 / 0.3 ps | |
| peak-to-peak jitter for 20 mV of supply ripple at 1 MHz | 1313 ps | 1877 ps | 903 ps | 60 ps (stretch) |

![phase noise by source](doc/plots/noise_by_source_tt.png)

The jitter misses its 12 ps at every corner. The fit now takes the noise that all three ring stages share (the control diode, the base current, the `vbt` line and the pmos-side mirror) as one current into the control node, where it was weighted by the impulse sensitivity before and came out low by more than a factor of two. That current, mostly the control diode's flicker noise, leads, and the stages' own devices follow. The ring has no supply regulator yet, hence the ripple figure.

### Oscillator and blocks (schematic)

The ring bench (`signoff sim signoff/mixlock.toml ring --corner CORNER`, with `--at temp=-40,125` at slow and fast) with its real loads:

| corner | lowest band at code 0 | highest band at code 2047 | smallest overlap | largest band step / DAC span |
|---|---|---|---|---|
| tt | 0.509 GHz | 1.857 GHz | 72.2 % | 30.7 % |
| slow (125 °C) | 0.381 GHz | 1.511 GHz | 61.1 % | 39.3 % |
| slow at -40 °C | 0.371 GHz | 1.473 GHz | 72.2 % | 35.1 % |
| fast (-40 °C) | 0.692 GHz | 2.351 GHz | 78.8 % | 25.6 % |
| fast at 125 °C | 0.657 GHz | 2.305 GHz | 70.2 % | 33.5 % |

The temperature bench of the same run calibrates at one temperature extreme and holds the band: the code for 1.2 GHz at the other extreme lies 36.0 % of the DAC span inside its range at tt, 34.5 % at slow and 41.5 % at fast, against 10 %. At a fixed band and code the ring moves by 1.4 % at tt, 5.9 % at slow and 2.9 % at fast from -40 to 125 °C (`ring_drift` bench). The count deck reads 0.02 MHz between counts at 20 ns and 1.35 us (`ring_settle`, tt). The bias starts from a 0 V supply ramp, holds 6.6 to 16.6 uA per unit at every corner and at both temperature extremes, and settles within 1.7 us (bias bench). Its `vbt` line is filtered to a 22 kHz corner for the noise of the mirrors behind it. The v2i's gain rises 7.6 % a code on average, 8.3 to 79 uA/V at tt, and the chain bench reads the mixer's 100 MHz ripple 56.1, 46.4 and 35.8 dB down at the v2i at tt, slow and fast.

### Logic

The `logic` bench of the same run (RTL in Icarus under cocotb around the model on the committed fits) runs 21 cases on the slow, typical and fast fits: cold starts at N = 16, 20 and 24 (36.6 us the longest), unreachable targets, the track state, DAC presets through every bit boundary (largest preset error 0.86 MHz at slow, 0.97 MHz at tt, 0.84 MHz at fast), band boundaries, polarity and count width, and loss of lock with recovery. Every case passes. The Icarus reset test reads no unknown output after reset. `make lint` runs Verilator on both tops and a Yosys `read_slang` and `synth` pass. The four planted faults (a ring band plate held to the wrong stage, the twin-T's shunt unit, the band search keeping the farther band, the mixer's trim cells doubled) are each caught in the same run.

### Open items

Every figure not yet met and every part not yet built stands in `signoff/pending` with its reason. In short: integrated jitter (17.4, 15.6 and 19.2 ps at tt, slow and fast against 12 ps, led by the control mirror's flicker noise, after three recorded attempts), the ring's top frequency at slow and -40 °C (1.473 GHz against the 1.5 GHz that the extracted ring needs), three rows missed at one crossing each in `make corners` (`detector_zero` at -21.9 ps at slow and -40 °C, `v2i_step_low` at 4.51 % with slow transistors and low resistors, `band_step` at 41.4 % with fast transistors and high capacitors; `doc/corners.rst`), the loop bench's time (24 to 34 minutes a corner over the last two runs), the logic's OpenROAD flow, the drawn ring, the divider deck and the loop at N = 16 and 20.

## Running it

The project needs ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, Yosys with `read_slang`, Python 3.11 with numpy, pytest and cocotb, and the SKY130 kit under `$PDK_ROOT`. Sign-off uses the `signoff` command, a tool the project needs but does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. Until then the run ends `SIGNOFF OPEN`, and every figure not yet met stands in `signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make test` | builds the co-simulation library, lints and synthesises the logic, runs the pytest tests and the Icarus testbenches |
| `signoff sim signoff/mixlock.toml loop --corner tt` | the loop bench's two runs at one corner (about 30 minutes with its fit) |
| `make whole-loop` | the whole transistor loop at the three corners side by side (over an hour) |
| `make model`, `make logic` | the model bench at tt, the logic bench |
| `make fits` | regenerates `tests/cases/fit_*.json` from the block benches at tt, slow and fast |
| `make corners` | each block's bench once at the four crossings (`doc/corners.rst`) |
| `make temperature`, `make ring-crossings`, `make ring-settle` | the ring's temperature, crossing and count-settling runs |
| `make noise_plot` | the phase-noise plot from a model bench run |

`.ci/run` installs what it uses, builds everything, runs `make test`, runs `signoff run` on every configuration in `signoff/`, prints each bench's wall time and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit per block on kit devices, and the analog top `mixlock.spice` |
| `rtl/` | the logic in SystemVerilog and its co-simulation wrapper |
| `model/` | the edge-by-edge loop model and its noise estimate |
| `benches/` | the loop (two runs), whole-loop, model, fits and logic command benches, the settling run's behavioural oscillator, the ring, temperature, detector and chain decks, block benches under `blocks/` |
| `measure/` | measurement code for the loop benches (edges, lock error, settling, spur, preset and step error, edges from a phase, counts per period, power) |
| `tests/` | pytest tests, Icarus testbenches, the fit files and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | reference pages for each part, the design review, the crossings and the design failures |
