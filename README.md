# suksa-mixlock

suksa-mixlock is a core-clock PLL for SKY130. It multiplies a 50 MHz reference by N = 16, 20 or 24 and delivers 0.8, 1.0 or 1.2 GHz through its own duty-cycle corrector into a 500 fF clock-spine input, from 1.8 V ± 5 % over -40 to 125 °C. The loop has no charge pump. A Gilbert-cell mixer compares the reference with the divided clock and settles at quadrature. Its output drives a continuous proportional path (feedback amplifier with a twin-T null at 100 MHz, RC poles and a V-to-I converter with a 5-bit floating-point gain code) into a current-starved ring, and an integral path in which an integrate-and-dump and a clocked comparator step a digital accumulator that drives a current DAC of 2048 LSB: a coarse part in 32-LSB steps and 64 one-LSB tracking cells, so every step in lock switches one cell. The ring and the DAC take a temperature-compensated current from the bias. After reset the logic calibrates the loop by counting the oscillator: band search, DAC preset, gain trim, two counts and corrections after the trim, then close and lock.

```
 ref ─► refbuf ─┬──────────► mixer ─┬─► amp + twin-T + RC ─► v2i ─────┐ fine current
                │              ▲    └─► intdump ─► comparator ──┐     │
                │              │ div, div_b                cmp  │     ▼
                │   div456 ◄── div2 ◄── div2 ◄── outbuf ◄── ring ◄── control current sum
                │     ▲ nsel     │ cnt_clk         │          ▲ band[3:0]  ▲
                ▼     │          ▼                 │          │            │
  logic: sequencer, counter, gain trim, accumulator, lock detect, registers ─── dac ◄── coarse, tracking lines
                                                   ▼
                                       dcc ─► clk_out (500 fF spine input)
  bias: vbn, vbp (beta multiplier) and vbt (temperature-compensated, ring and DAC)
```

## Results

The datasheet (`doc/datasheet.rst`) gives the pins, the register map, the operating conditions and every row of the specification with its figure at each corner, its margin and its source, generated from a whole sign-off run by `make datasheet`. The ring with its band is drawn (`layout/ring.tcl`) and every bench that holds it simulates its extracted netlist (capacitance only); every other block is simulated from its schematic. Figures marked extracted come from such runs, and each names the run that made it. Model figures come from the edge-by-edge loop model fitted to block benches at the same corner (`doc/model.rst`), and jitter is an estimate from simulated sensitivities and device noise, not from a noisy transient.

### Loop (extracted ring, other blocks schematic)

The specification lets two runs stand in for the whole transistor loop where that takes over 30 minutes a corner, and it does: the `loop` bench runs them (`doc/loop_bench.rst`), and every figure it prints names its run.

- Settling run: the analog top on transistors with the oscillator and dividers behavioural and fitted at the corner, the logic in Verilator co-simulation, from the presets and a 1 ns start error through 0.8 us of settling, a 20-cycle lock window, a 1 ns reference phase step and 30 cycles after it.
- Transistor run: the whole top on transistors, closed 0.5 ns early of the lock point that the settling run found, for 18.75 reference cycles after the latest closing edge. The first five cycles must show 24 oscillator cycles in every divided cycle and a correction of the right sign against the lock point, and the 13 after them give both reference spurs (edges of the spine clock with Hann weights) and the power. It is the one run with the real oscillator and dividers, so the spur rows are read from it.
- Presets: the codes at which the calibration logic closes the loop around the model fitted at the corner, with the DAC code corrected by a last count on the muted top of the settling run.

Run: the `loop` bench of the `.ci/run` rehearsal on a fresh clone of commit 1cf6614 (`signoff run signoff/mixlock.toml`), at 1.2 GHz.

| figure | run | tt | slow | fast | limit |
|---|---|---|---|---|---|
| presets: band, DAC, gain | logic around the model, last count | 3, 925, 12 | 1, 1208, 11 | 8, 1114, 15 | |
| settled within 50 ps after closing | settling | 380 ns | 340 ns | 360 ns | before the lock window (0.8 us) |
| lock error (largest deviation over the lock window) | settling | 2.7 ps | 2.2 ps | 2.8 ps | 100 ps |
| share of up decisions over the lock window | settling | 50 % | 50 % | 60 % | 25 to 75 % |
| preset error against the settled code | settling | 0.34 MHz | 0.38 MHz | 0.48 MHz | 1.5 MHz |
| model against the settling run after the 1 ns step | settling | 3.7 % | 4.6 % | 3.4 % | 20 % |
| lock point (mean offset from quadrature over the lock window) | settling | 10.6 ps | 6.3 ps | 12.4 ps | |
| spur at 50 / 100 MHz, behavioural oscillator | settling | -74.2 / -63.5 dBc | -86.4 / -56.2 dBc | -65.9 / -43.9 dBc | printed |
| closing error from the lock point | transistor | -500 ps | -498 ps | -500 ps | |
| oscillator cycles in every divided cycle | transistor | 24 | 24 | 24 | 24 |
| phase error five cycles after closing, share of the closing error | transistor | 0.38 | 0.38 | 0.37 | under 0.75 |
| DAC code five cycles after a negative closing error | transistor | -6 LSB | -6 LSB | -6 LSB | falls |
| spur at 50 / 100 MHz, 13 cycles after the correction check | transistor | -61.6 / -62.0 dBc | -71.7 / -54.4 dBc | -56.3 / -43.4 dBc | -30 dBc |
| power, whole loop with corrector and 500 fF spine load | transistor | 7.80 mW | 6.64 mW | 9.34 mW | 16 mW at tt |

![lock transient](doc/plots/lock_transient_tt.png)

The plot is the settling run at tt of the run tabled above (`python3 -m scripts.plot_loop` on its run folder), and the phase-noise plot below is the model bench at tt of the same run (`python3 -m scripts.plot_noise` on its folder).

Every loop and spur figure here is read on an ideal supply: the top runs from one ideal source through zero-volt ammeters with ground at node 0, so no current drawn in step with the reference (the integrate-and-dump's reset, the reference buffer's edges, the logic's flip-flops, which are not simulated) reaches the ring through its supply or ground. At the ring's 1.1 GHz per volt of supply, 2.9 mV of 50 MHz ripple would alone give -30 dBc, so the spur figures hold for a ring supply that is clean at the reference and its harmonics. The supply network (a regulated rail for the ring, its control mirror and the DAC, a package and grid model, decoupling and the logic's clock current) comes with the ring's regulator, and the spur rows are read again then (Design review, DR-43).

Supply current by block at tt over the transistor run's 13 spur cycles (uA): ring 1443, dcc 1416, dac 411, mixer 295, outbuf 242, v2i 155, bias 135, amp 118, div2 46, div456 22, intdump 21, comparator 19, refbuf 9. The ring, the DAC and the v2i draw twice their current of the release before, because they are scaled for noise (Oscillator document, section Ring).

The accumulator's code leads its value by two steps in the direction of each decision, so after each halving of the step the integral path's runs stay short, and the 20-cycle lock window reads 50 to 60 % up decisions.

The whole transistor loop (`make whole-loop`, over an hour a corner here) is recorded in `doc/loop_bench.rst`. On this release it found its presets at every corner but ran the machine out of memory in its longer loop runs, and it has no figures yet. Its loop run now keeps only the vectors it reads. On the circuits and logic of the release before the last it settled within 140 ns at every corner, with 2.0 to 2.4 ps of lock error and 50 to 55 % up decisions (schematic), and at N = 16 and 20 at tt on the drawn ring of the last release (`make whole-loop-ratios` on commit c15ab7d) both ratios settled within 320 ns with 3.7 and 4.9 ps of lock error.

### Model

Run: the `model` bench of the same `.ci/run` rehearsal at each corner (block benches fitted at that corner, then the model). The trimmed gain codes come from the logic's own trim in the cold start, the RTL in Icarus under cocotb around the model.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| band, N = 16 / 20 / 24 | 11 / 6 / 3 | 6 / 3 / 1 | 15 / 12 / 8 | |
| trimmed gain code, N = 16 / 20 / 24 | 11 / 11 / 12 | 9 / 10 / 11 | 12 / 14 / 14 | |
| bandwidth after trim, N = 16 / 20 / 24 | 3.24 / 3.14 / 3.27 MHz | 3.44 / 3.42 / 3.29 MHz | 3.09 / 2.97 / 2.89 MHz | 2.25 to 3.75 MHz |
| bandwidth at gain code 16 (untrimmed) | 4.43 to 4.82 MHz | 4.79 to 5.88 MHz | 3.33 to 4.18 MHz | printed |
| jitter peaking, 1/64 LSB last step | 0.61 dB | 0.61 dB | 0.66 dB | 1.5 dB |
| jitter peaking, 1/8 LSB last step | 3.46 dB | 3.54 dB | 3.07 dB | printed |
| cold start to within 100 ps, N = 16 / 20 / 24 | 34.7 / 35.2 / 34.7 us | 34.9 / 34.5 / 35.0 us | 34.1 / 35.4 / 34.8 us | 40 us |
| integrated jitter, 10 kHz to 25 MHz at 1.2 GHz (estimate) | 7.3 ps | 6.7 ps | 8.6 ps | 12 ps (stretch 9) |
| share: ring stages / control node / detector / v2i / DAC / limit cycle / reference | 4.7 / 3.9 / 3.6 / 1.2 / 1.0 / 1.1 / 0.3 ps | 4.5 / 3.7 / 2.4 / 1.4 / 0.9 / 1.7 / 0.3 ps | 4.6 / 4.5 / 5.4 / 1.0 / 1.0 / 1.1 / 0.3 ps | |
| peak-to-peak jitter for 20 mV of supply ripple at 1 MHz | 1407 ps | 1696 ps | 1046 ps | 60 ps (stretch) |

![phase noise by source](doc/plots/noise_by_source_tt.png)

The jitter meets its 12 ps and the 9 ps stretch at every corner. The ring's stages, their control mirror and the currents behind them are twice the size the range alone would need, and the control diode and the `vpg` leg are stacks of three 0.3 um units with nine times a single device's gate area, which keep the stages' threshold over temperature (Oscillator document, section Ring; Design failures, "Jitter, the fourth attempt"). The mixer, its level shift and the amplifier lead at fast, and their fitted noise is read with the mixer in one switch state, which probably overstates it in lock. With the lower jitter the comparator's gain raised the integral path's, and the accumulator's last step is now 1/64 LSB to hold the peaking and the trimmed bandwidth (Design failures, "Peaking and bandwidth from the lower jitter"). The ring has no supply regulator yet, hence the ripple figure.

### Oscillator (extracted) and blocks (schematic)

The ring bench with its real loads, on the drawn ring extracted with capacitance only (the ring bench of the `.ci/run` rehearsal on commit 1cf6614, whose crossing rows add -40 and 125 °C at each corner):

| corner | lowest band at code 0 | highest band at code 2047 | smallest overlap | largest band step / DAC span |
|---|---|---|---|---|
| tt | 0.507 GHz | 1.781 GHz | 76.5 % | 28.2 % |
| slow (125 °C) | 0.378 GHz | 1.456 GHz | 68.4 % | 33.1 % |
| slow at -40 °C | 0.369 GHz | 1.413 GHz | 75.8 % | – |
| fast (-40 °C) | 0.684 GHz | 2.218 GHz | 79.8 % | 24.7 % |
| fast at 125 °C | 0.651 GHz | 2.170 GHz | 74.2 % | – |

The drawn ring is 45.67 by 61.03 um, and each stage node carries about 21 fF of wiring (Oscillator document, section Layout). Its stage devices run at 6/5 of the control current to keep band 0 above 1.2 GHz at slow. The ring's own sign-off (`signoff/ring.toml`) lists the drawn ring as its one cell. Its bench (`benches/ring_alone.sp`) drives the ring as the IP does, with `vbt` and a DAC full-scale current from a `res_high_po` reference through kit mirrors, kit inverters on the band pins and the output buffer's input and dummy devices as loads. It finds no DRC error in the kit's KLayout deck or Magic's full rules, matches the schematic in LVS, meets `ring_range_high` on the extracted ring and ends `SIGNOFF PASS` in the same rehearsal (Oscillator document, section Ring sign-off bench). That bench still models the DAC at its full scale before the scaling, so its highest band reads low.

![drawn ring](doc/plots/ring_layout.png)

The temperature bench of the same run calibrates at one temperature extreme and holds the band: the code for 1.2 GHz at the other extreme lies 44.6 %, 23.7 %, 39.5 % of the DAC span inside its range at tt, slow and fast, against 10 %. At a fixed band and code the ring moves by 2.4 %, 5.6 %, 2.0 % at tt, slow and fast from -40 to 125 °C (`ring_drift` bench, stretch 6 %). The stacked control diode's share rises about 4 % more than a single device's from -40 to 125 °C, and the bias's temperature shares were not set again for it, so the slow corner's hold fell from 43 to 24 % and its drift rose from 3.9 to 5.6 %. The count deck reads 0.025 MHz between counts at 20 ns and 1.35 us (`ring_settle`, tt). These are extracted-ring figures. The divider deck runs the three whole chains (output buffer, div2, div2 and div456 at N = 16, 20 and 24) from three 120° sines at 22 frequencies from 0.35 to 2.6 GHz, and every chain divides correctly at every frequency at tt, slow and fast and at the temperature extremes of slow and fast, against each corner's span from the ring's lowest frequency to its highest plus 20 % (`dividers` deck, `signoff sim` runs on commit bacf7d6, and the same at tt, slow and fast in the rehearsal on commit 15f2e99, schematic; Dividers document). The bias starts from a 0 V supply ramp, holds 6.6 to 16.6 uA per unit at every corner and at both temperature extremes, and settles within 1.7 us. After a supply dip to 1.0 V and after 10 us at 0 V it restarts with the full filter bypass, and the ring is at most 0.13 MHz off its final frequency when band search would start (bias bench, same rehearsal; Bias document). Its `vbt` line is filtered to a 22 kHz corner for the noise of the mirrors behind it. The v2i's gain rises 7.6 % a code on average, 16.5 to 158 uA/V at tt, twice the release before for the halved ring gain, and the chain bench reads the mixer's 100 MHz ripple 56.1, 47.9, 36.8 dB down at the v2i at tt, slow and fast, and a lag of 15.9, 20.4, 12.5 degrees at 2.2 MHz (schematic, same rehearsal). The divide-by-4/5/6 is made of static flip-flops with hold delays and each divide-by-2 is fed back from its output inverter, so no flip-flop's input changes before its own evaluation of the same edge has finished: the div456 bench's race margin, read at a 5 ps step at the top of each corner's span with the top's own `cnt_clk` driver, is 90.7, 128.5 and 59.9 ps at tt, slow and fast (Dividers document). The reference buffer drives the integrate-and-dump, the comparator and the logic from a clock output of its own (`refc`), so the mixer's two reference gates carry equal loads, with 0.9 to 4.9 ps of skew between `refo` and `refo_b` at the corners and crossings (Reference buffer document), and `detector_zero` reads 0.0, 0.0, 12.5 ps at tt, slow and fast (detector bench, same rehearsal).

### Integral DAC (schematic; model)

The integral DAC is a coarse part of 32-LSB steps and 64 one-LSB tracking cells that the logic switches as a thermometer code and re-centres by 32 when the tracking code leaves 8 to 56, so every step of the locked loop switches one cell (`doc/oscillator.rst`, section DAC). Run: the `dac`, `dac_ring`, `model` and `flow` benches of the `.ci/run` rehearsal on a fresh clone of commit c77eef0, the DAC bench with the kit's five fixed-seed mismatch samples.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| largest / smallest tracking step over five samples | 1.032 / 0.970 LSB | 1.030 / 0.972 LSB | 1.035 / 0.967 LSB | 1.2 / 0.8 LSB |
| largest re-centring error over five samples | 4.93 LSB | 4.63 LSB | 5.15 LSB | printed |
| model on the worst tracking sample: jitter (estimate), peaking, limit cycle | 7.43 ps, 0.56 dB, 0.97 ps | 6.60 ps, 0.58 dB, 0.80 ps | 8.74 ps, 0.63 dB, 0.90 ps | 12 ps, 1.5 dB |
| model: divided-edge excursion at the largest re-centring error, lock lost | 66.6 ps, no | 54.7 ps, no | 76.7 ps, no | 100 ps, no |
| ring phase at one tracking step / at the re-centring across coarse 31 to 32 (extracted ring) | 0.21 / 25.1 ps | 0.28 / 19.3 ps | 0.15 / 24.8 ps | 1 / 10 ps |

The re-centring across the largest carry misses its 10 ps because the coarse lines' own spread in the routed logic is 94.7 ps at ss_100C_1v60 (all 140 lines 175.1 ps); it stands in `signoff/pending` with its three attempts. On the same five samples the binary DAC it replaces read a largest DNL of 5.4 to 44 LSB, four of them not monotonic, and the model gave 25.6 ps of limit cycle and 5.26 dB of peaking across its worst carry (`doc/failures.rst`). The logic's 140 line flip-flops raised its power in lock to 2.00 mW from 1.31 mW (flow bench, simulated activity).

### Logic

The `logic` bench of the `.ci/run` rehearsal on commit 1cf6614 (RTL in Icarus under cocotb around the model on the committed fits) runs its cases on the slow, typical and fast fits: cold starts at N = 16, 20 and 24, unreachable targets, the track state, DAC presets through every bit boundary, band boundaries, polarity and count width, and loss of lock with recovery. Every case passes, and the Icarus reset test reads no unknown output after reset. `make lint` runs Verilator on both tops and a Yosys `read_slang` and `synth` pass. The sequencer's calibration registers, divider and gain search run on a clock gated by a `sky130_fd_sc_hd__dlclkp` cell, which stops in lock. The flow bench (`make flow`) takes the logic through the stock OpenROAD flow on sky130hd with both Liberty corners repaired, and times the routed block once per corner (ss_100C_1v60 and ff_n40C_1v95) with a 5 % derate: 0 violations after detailed routing, worst setup slack 0.116 ns at the slow corner and worst hold slack 0.102 ns at the fast corner, 3954 cells in 34,687 um². It then simulates its own routed netlist in Icarus under the logic bench's harness through a calibration and 1000 cycles of lock, checks it against the RTL on every cycle, and reads its power with that activity: 1.03 and 1.50 mW in lock and 1.50 and 2.20 mW in calibration at the slow and fast Liberty corners, 1.31 mW in lock at 1.8 V (same rehearsal; Logic document, section Power from activity). With the loop run's 7.80 mW at tt the IP draws about 9.1 mW in lock, against the 15 mW that leave 1 mW of the 16 for the ring's regulator and the DAC's registers. The accumulator's last step is 1/64 LSB on 7 fraction bits (Logic document). The three planted faults of the main configuration (the twin-T's shunt unit, the band search keeping the farther band, the mixer's trim cells doubled) are each caught in the same rehearsal (the twin-T's only just: `prop_ripple` at fast reads -33.91 dB under the fault against -34 dB, and -36.79 dB without it), and the ring's configuration catches its two by LVS there (a missing via between a hold pair and its stage node in the layout script, and a hold device tied to the wrong stage in the schematic alone).

### Open items

Every figure not yet met and every part not yet built stands in `signoff/pending` with its reason. In short: `make corners` not yet rerun whole, nor at all since the ring and its neighbours were scaled for noise; the model and the loop at the four crossings; the reference input's duty and edge range; a supply dip that ends above the bias's trip level, which still leaves the ring off frequency if calibration restarts then. Every binding row of the specification is met at the three corners. `make whole-loop` has no figures on this release (it ran out of memory, Loop benches document), the bias's temperature shares were not set again for the stacked control diode, and the supply-ripple stretch row waits for the ring's regulator.

The rehearsal on commit c77eef0 (`.ci/run` on a fresh clone beside a copy of the shared documents, empty HOME, on this 8-core machine, idle at its start with a load average of 0.16) ended with exit 0 in 3129 s (52.2 minutes), over the 50 minutes that CI must stay under: 487 tests passed, `SIGNOFF OPEN mixlock` with 66 of 67 spec rows met in 2725 s and the open row `dac_recentre_phase` on the pending list, the three planted faults caught in 269 s, and `SIGNOFF PASS ring`. The loop benches took 28 to 33 minutes a corner, against 17 to 23 before, since the settling run grew from 174 to 335 s and the transistor run from 1052 to 1220 s at tt with the split DAC's 217 devices and 140 lines, and the new DAC-and-ring deck (6 minutes a corner) and the DAC's mismatch samples started last. The wall time stands in `signoff/pending` as `ci_wall_time`.

The rehearsal before, on commit 1cf6614 (`.ci/run` on a fresh clone beside a copy of the shared documents, empty HOME, on this 8-core machine; load average 2.16 at its start, left from the runs before it, and 5.25 at its end, with only the plots of this document drawn beside it) ended green in 2140 s (35.7 minutes): 373 tests passed with the one listed miss, `SIGNOFF PASS mixlock` with all 57 spec rows met in 1837 s and the three planted faults caught in 244 s, and `SIGNOFF PASS ring` with its two faults caught. The loop benches took 17 to 23 minutes a corner, against 13 to 16 in the release before, and the fit transients run on the default solver again. An earlier rehearsal on commit 7a8991f, with the v2i's halved degeneration resistors, missed `v2i_step_low` at slow and -40 °C and did not catch the twin-T fault (-34.02 dB under the fault); it ran beside three whole-loop runs and took 64.6 minutes.

## Running it

```
make loop
make test
```

The first runs the main job, the loop bench's two runs at tt (about 20 to 25 minutes with its fit), and the second passes the tests. Each first builds what it needs: the Python packages pinned in `requirements.txt`, installed by pip only where one is missing or at another version, the co-simulation library `build/cosim/mixlock_cosim.so` from the RTL, and, for the loop, the drawn ring's GDS `build/layout/ring.gds` from `layout/ring.tcl` in Magic. Every other target below builds its own prerequisites in the same way, and a file already built is not built again.

The project needs ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, Yosys with `read_slang`, Magic, Python 3.11 with pip, and the SKY130 kit under `$PDK_ROOT`. The Python packages are numpy, pytest and cocotb, matplotlib for the plots and the `klayout` module for the layout picture. Sign-off uses the `signoff` command, a tool the project needs but does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. Until then the run ends `SIGNOFF OPEN`, and every figure not yet met stands in `signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make loop` | the loop bench's two runs at tt (about 20 to 25 minutes with its fit) |
| `make test` | lints and synthesises the logic, runs the pytest tests and the Icarus testbenches |
| `make deps` | installs the pinned Python packages where one is missing or at another version |
| `make signoff` | `signoff run signoff/mixlock.toml`, the whole IP's sign-off |
| `make whole-loop` | the whole transistor loop at the three corners side by side (over an hour) |
| `make whole-loop-ratios` | the whole transistor loop at N = 16 and 20 at tt, side by side (over an hour) |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd, timed at both Liberty corners |
| `make datasheet RUN=FOLDER` | the datasheet's row table from a whole sign-off run tree (`mixlock/` and `ring/`), and `make tuning_plot`, `make cold_start_plot` its two plots from the same run |
| `make model`, `make logic` | the model bench at tt, the logic bench |
| `make fits` | regenerates `tests/cases/fit_*.json` from the block benches at tt, slow and fast |
| `make corners` | each block's bench once at the four crossings (`doc/corners.rst`) |
| `make ring`, `make temperature`, `make ring-crossings`, `make ring-settle` | the ring bench at tt, and the ring's temperature, crossing and count-settling runs |
| `make noise_plot` | the phase-noise plot from the model bench's run in `build/signoff/model_tt`, which `make model` makes first when there is none |
| `make cosim`, `make layout`, `make layout-plot` | the co-simulation library, the drawn ring's GDS, and its picture |

`.ci/run` installs what it uses, builds everything, runs `make test`, runs `signoff run` on every configuration in `signoff/`, prints each bench's wall time and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit per block on kit devices, and the analog top `mixlock.spice` |
| `layout/` | the Magic script that draws the ring from the kit's device generators |
| `rtl/` | the logic in SystemVerilog and its co-simulation wrapper |
| `flow/` | the logic's OpenROAD flow configuration, constraints and corner timing script |
| `model/` | the edge-by-edge loop model and its noise estimate |
| `benches/` | the loop (two runs), whole-loop, model, fits, logic and flow command benches, the settling run's behavioural oscillator, the ring, temperature, detector, chain and divider decks, block benches under `blocks/` |
| `measure/` | measurement code for the loop benches (edges, lock error, settling, spur, preset and step error, edges from a phase, counts per period, power) |
| `tests/` | pytest tests, Icarus testbenches, the fit files and the planted faults |
| `signoff/` | the sign-off configurations (the whole IP, and the drawn ring on its own), the locked limits and the pending list |
| `doc/` | the datasheet, reference pages for each part, the design review, the crossings and the design failures |
| `scripts/` | the plots, the datasheet's row table, the crossings runner and the bench wall times |
