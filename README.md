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
| presets: band, DAC, gain | logic around the model, last count | 3, 1013, 12 | 0, 1511, 12 | 9, 996, 14 | |
| settled within 50 ps after closing | settling | 480 ns | 180 ns | 460 ns | before the lock window (1.2 us) |
| lock error (largest deviation over the lock window) | settling | 4.8 ps | 4.3 ps | 3.2 ps | 100 ps |
| share of up decisions over the lock window | settling | 30 % | 75 % | 20 % | 25 to 75 % |
| preset error against the settled code | settling | 0.31 MHz | 0.25 MHz | 0.23 MHz | 1.5 MHz |
| model against the settling run after the 1 ns step | settling | 2.9 % | 4.7 % | 2.9 % | 20 % |
| spur at 50 / 100 MHz | settling | -73.9 / -65.1 dBc | -71.8 / -54.3 dBc | -63.8 / -42.9 dBc | -30 dBc |
| oscillator cycles a divided cycle, all ten | transistor | 24 | 24 | 24 | 24 |
| phase error five cycles after closing, share of the closing error | transistor | 0.45 | 0.48 | 0.41 | under 0.75 |
| DAC code five cycles after a negative closing error | transistor | -4 LSB | -4 LSB | -4 LSB | falls |
| power, whole loop with corrector and 500 fF spine load | transistor | 5.86 mW | 4.69 mW | 6.97 mW | 16 mW at tt |

![lock transient](doc/plots/lock_transient_tt.png)

The plot is the settling run at tt of the `.ci/run` of commit dce12cf. The last `.ci/run` of this release, on a fresh clone of commit c502dbc with the machine otherwise idle, gave the same figures; there the bench took 34, 33 and 38 minutes at tt, slow and fast, of which its fit at the corner took 17 to 18, and the whole `.ci/run` took 58.3 minutes, close to its 60-minute limit, and ended `SIGNOFF OPEN` (exit 0) with every failure on `signoff/pending`.

Supply current by block at tt over the transistor run's ten cycles (uA): dcc 1335, ring 844, mixer 293, outbuf 228, dac 159, amp 118, bias 90, v2i 77, div2 pair 50, intdump 21, comparator 18, div456 13, refbuf 8.

`lock_balance` is met at tt and slow and missed at fast (20 %). Locked, the integral path hunts in runs of 12 to 17 decisions of one sign, about 30 reference cycles a cycle, so 20 cycles can read anywhere from about 20 to 80 %; the lock error that this hunting leaves is 3 to 5 ps.

The whole transistor loop (`make whole-loop`, over an hour a corner here) is recorded in `doc/loop_bench.rst`: on this release's circuits it settled within 140 ns at every corner, with 2.0 to 2.4 ps of lock error, 50 to 55 % up decisions, preset errors of 0.27 to 0.99 MHz, model step errors of 4.6 to 6.9 % and 5.20 to 7.00 mW (schematic). In the last release it rang by about 80 ps at slow. The cause was ngspice's device bypass in the loop decks, which let the bias's threshold loop wander by about 2 mV and the ring by about 2 MHz; without it the same deck, with the DAC held, stays within 3.3 ps (development runs, `doc/failures.rst`).

### Model

Run: the `model` bench of `signoff run signoff/mixlock.toml` at each corner (block benches fitted at that corner, then the model). The trimmed gain codes come from the logic's own trim in the cold start, the RTL in Icarus under cocotb around the model.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| trimmed gain code, N = 16 / 20 / 24 | 12 / 12 / 12 | 9 / 10 / 12 | cal_fail / 14 / 14 | |
| bandwidth after trim, N = 16 / 20 / 24 | 2.97 / 2.87 / 2.66 MHz | 3.06 / 2.96 / 3.08 MHz | none / 2.67 / 2.63 MHz | 2.25 to 3.75 MHz |
| bandwidth at gain code 16 (untrimmed) | 3.71 to 4.19 MHz | 4.17 to 5.46 MHz | 3.04 to 3.11 MHz (N = 20, 24) | printed |
| jitter peaking, 1/32 LSB last step (reset value) | 0.57 dB | 0.61 dB | 0.42 dB (N = 20, 24) | 1.5 dB |
| jitter peaking, 1/8 LSB last step | 1.85 dB | 2.29 dB | | printed |
| cold start to within 100 ps, N = 16 / 20 / 24 | 29.9 / 29.9 / 30.0 us | 30.2 / 29.2 / 30.0 us | cal_fail / 29.9 / 29.1 us | 40 us |
| integrated jitter, 10 kHz to 25 MHz at 1.2 GHz (estimate) | 17.5 ps | 12.9 ps | | 12 ps (stretch 9) |
| share: ring / DAC / detector / v2i / reference / limit cycle | 15.5 / 6.9 / 3.7 / 1.7 / 0.3 / 0.8 ps | 11.3 / 5.5 / 2.5 / 1.8 / 0.3 / 0.6 ps | | |
| peak-to-peak jitter for 20 mV of supply ripple at 1 MHz | 1302 ps | 1633 ps | | 60 ps (stretch) |

![phase noise by source](doc/plots/noise_by_source_tt.png)

At the fast corner the slowest band reaches 0.80 GHz only at DAC code 0, so the calibration at N = 16 ends in cal_fail, and the model bench fails there with the figures of N = 20 and 24 printed. The ring's own phase noise (about -80 dBc/Hz at 1 MHz from the fits, an estimate) and the DAC set the jitter, and the ring has no supply regulator yet, hence the ripple figure.

### Oscillator and blocks (schematic)

The ring bench (`signoff sim signoff/mixlock.toml ring --corner CORNER`, with `--at temp=-40,125` at slow and fast) with its real loads:

| corner | lowest band at code 0 | highest band at code 2047 | smallest overlap | largest band step / DAC span |
|---|---|---|---|---|
| tt | 0.569 GHz | 1.661 GHz | 70.8 % | 31.8 % |
| slow (125 °C) | 0.411 GHz | 1.261 GHz | 64.4 % | 37.6 % |
| slow at -40 °C | 0.399 GHz | 1.210 GHz | 72.4 % | 33.8 % |
| fast (-40 °C) | 0.797 GHz | 2.248 GHz | 74.4 % | 28.8 % |
| fast at 125 °C | 0.722 GHz | 2.176 GHz | 49.9 % | |

The temperature bench of the same run calibrates at one temperature extreme and holds the band: the code for 1.2 GHz at the other extreme lies 42.3 % of the DAC span inside its range at tt, 28.1 % at fast and 4.2 % at slow, against 10 %. At a fixed band and code the ring moves by 1.9 % at tt, 6.2 % at slow and 7.0 % at fast from -40 to 125 °C (`ring_drift` bench). The count deck reads 0.14 MHz between counts at 20 ns and 1.35 us (`ring_settle`, tt). The bias starts from a 0 V supply ramp and holds 6.6 to 16.6 uA per unit at every corner and at both temperature extremes (bias bench). The v2i's gain rises 7.6 % a code on average, 8.3 to 79 uA/V at tt, and the chain bench reads the mixer's 100 MHz ripple 56.0, 46.4 and 35.8 dB down at the v2i at tt, slow and fast.

### Logic

The `logic` bench of the same run (RTL in Icarus under cocotb around the model on the committed fits) runs 21 cases on the slow, typical and fast fits: cold starts at N = 16, 20 and 24, unreachable targets, the track state, DAC presets through every bit boundary (largest preset error 1.05 MHz at slow, 0.94 MHz at tt, 0.67 MHz at fast), band boundaries, polarity and count width, and loss of lock with recovery. One case fails and stays as a listed miss: the cold start at N = 16 on the fast fit ends in cal_fail. The Icarus reset test reads no unknown output after reset. `make lint` runs Verilator on both tops and a Yosys `read_slang` and `synth` pass.

### Open items

Every figure not yet met and every part not yet built stands in `signoff/pending` with its reason. In short: the integral path's balance over 20 cycles at fast (above), the loop bench's time (33 to 38 minutes a corner with its fit) and with it CI's (58.3 minutes), integrated jitter (17.5 ps at tt against 12 ps, set by the ring's flicker noise and the DAC), the ring's range margins (1.21 GHz at slow and -40 °C and 0.797 GHz at fast on the schematic, against the 1.5 and 0.72 GHz the extracted ring needs), which also leave N = 16 uncalibrated at fast and `temperature_hold` at 4.2 % at slow, two rows missed at one crossing each (`detector_zero` at -21.9 ps at slow and -40 °C, `v2i_step_low` at 4.51 % with slow transistors and low resistors; `make corners`, `doc/corners.rst`), the logic's OpenROAD flow, the drawn ring, the divider deck and the loop at N = 16 and 20.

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
