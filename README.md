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

The datasheet (`doc/datasheet.rst`) gives the pins, the register map, the operating conditions and every row of the specification with its figure at each corner, its margin and its source, generated from a whole sign-off run by `make datasheet`. The ring with its band is drawn (`layout/ring.tcl`) and every bench that holds it simulates its extracted netlist (capacitance only); every other block is simulated from its schematic. Figures marked extracted come from such runs, and each names the run that made it. Model figures come from the edge-by-edge loop model fitted to block benches at the same corner (`doc/model.rst`), and jitter is an estimate from simulated sensitivities and device noise, not from a noisy transient.

### Loop (extracted ring, other blocks schematic)

The specification lets two runs stand in for the whole transistor loop where that takes over 30 minutes a corner, and it does: the `loop` bench runs them (`doc/loop_bench.rst`), and every figure it prints names its run.

- Settling run: the analog top on transistors with the oscillator and dividers behavioural and fitted at the corner, the logic in Verilator co-simulation, from the presets and a 1 ns start error through 0.8 us of settling, a 20-cycle lock window, a 1 ns reference phase step and 30 cycles after it.
- Transistor run: the whole top on transistors, closed 0.5 ns early of the lock point that the settling run found, for 18.75 reference cycles after the latest closing edge. The first five cycles must show 24 oscillator cycles in every divided cycle and a correction of the right sign against the lock point, and the 13 after them give both reference spurs (edges of the spine clock with Hann weights) and the power. It is the one run with the real oscillator and dividers, so the spur rows are read from it.
- Presets: the codes at which the calibration logic closes the loop around the model fitted at the corner, with the DAC code corrected by a last count on the muted top of the settling run.

Run: the `loop` bench of the `.ci/run` rehearsal on a fresh clone of commit bc9da2d (`signoff run signoff/mixlock.toml`), at 1.2 GHz.

| figure | run | tt | slow | fast | limit |
|---|---|---|---|---|---|
| presets: band, DAC, gain | logic around the model, last count | 3, 946, 13 | 0, 889, 12 | 8, 1134, 15 | |
| settled within 50 ps after closing | settling | 380 ns | 340 ns | 380 ns | before the lock window (0.8 us) |
| lock error (largest deviation over the lock window) | settling | 3.7 ps | 3.5 ps | 4.9 ps | 100 ps |
| share of up decisions over the lock window | settling | 45 % | 50 % | 40 % | 25 to 75 % |
| preset error against the settled code | settling | 0.34 MHz | 0.33 MHz | 0.37 MHz | 1.5 MHz |
| model against the settling run after the 1 ns step | settling | 3.2 % | 3.7 % | 3.5 % | 20 % |
| lock point (mean offset from quadrature over the lock window) | settling | 9.6 ps | 6.6 ps | 10.8 ps | |
| spur at 50 / 100 MHz, behavioural oscillator | settling | -73.9 / -62.3 dBc | -85.5 / -54.4 dBc | -65.6 / -43.0 dBc | printed |
| closing error from the lock point | transistor | -500 ps | -499 ps | -499 ps | |
| oscillator cycles in every divided cycle | transistor | 24 | 24 | 24 | 24 |
| phase error five cycles after closing, share of the closing error | transistor | 0.37 | 0.46 | 0.40 | under 0.75 |
| DAC code five cycles after a negative closing error | transistor | -6 LSB | -6 LSB | -6 LSB | falls |
| spur at 50 / 100 MHz, 13 cycles after the correction check | transistor | -61.1 / -61.7 dBc | -74.1 / -53.3 dBc | -57.1 / -42.6 dBc | -30 dBc |
| power, whole loop with corrector and 500 fF spine load | transistor | 5.99 mW | 5.15 mW | 6.99 mW | 16 mW at tt |

![lock transient](doc/plots/lock_transient_tt.png)

The plot is the settling run at tt of the run tabled above (`python3 -m scripts.plot_loop` on its run folder), and the phase-noise plot below is the model bench at tt of the same run (`python3 -m scripts.plot_noise` on its folder).

Every loop and spur figure here is read on an ideal supply: the top runs from one ideal source through zero-volt ammeters with ground at node 0, so no current drawn in step with the reference (the integrate-and-dump's reset, the reference buffer's edges, the logic's flip-flops, which are not simulated) reaches the ring through its supply or ground. At the ring's 1.1 GHz per volt of supply, 2.9 mV of 50 MHz ripple would alone give -30 dBc, so the spur figures hold for a ring supply that is clean at the reference and its harmonics. The supply network (a regulated rail for the ring, its control mirror and the DAC, a package and grid model, decoupling and the logic's clock current) comes with the ring's regulator, and the spur rows are read again then (Design review, DR-43).

Supply current by block at tt over the transistor run's 13 spur cycles (uA): dcc 1416, ring 773, mixer 295, outbuf 228, dac 209, amp 118, bias 94, v2i 79, div2 pair 45, div456 22, intdump 21, comparator 19, refbuf 9. The divide-by-4/5/6's static flip-flops draw 22 uA where the dynamic ones drew 13, and the bias's restart sense adds 4 uA.

The accumulator's code leads its value by two steps in the direction of each decision, so after each halving of the step the integral path's runs stay short, and the 20-cycle lock window reads 45 to 50 % up decisions.

The whole transistor loop (`make whole-loop`, over an hour a corner here) is recorded in `doc/loop_bench.rst`. On the circuits and logic of the release before this one it settled within 140 ns at every corner, with 2.0 to 2.4 ps of lock error, 50 to 55 % up decisions, preset errors of 0.27 to 0.99 MHz, model step errors of 4.6 to 6.9 % and 5.20 to 7.00 mW (schematic). It has not been rerun at the three corners on this release's ring, bias and logic. At N = 16 and 20 (0.8 and 1.0 GHz) at tt it ran on the drawn ring (`make whole-loop-ratios` on commit c15ab7d, ring extracted, other blocks schematic): both settled within 320 ns, with 3.7 and 4.9 ps of lock error, 50 and 40 % up decisions, preset errors of 0.07 and 0.19 MHz, model step errors of 4.9 and 4.1 %, spurs of -67.2 / -63.8 and -68.6 / -62.2 dBc at 50 / 100 MHz and 5.00 and 5.50 mW, in 65 minutes each.

### Model

Run: the `model` bench of the same `.ci/run` rehearsal at each corner (block benches fitted at that corner, then the model). The trimmed gain codes come from the logic's own trim in the cold start, the RTL in Icarus under cocotb around the model.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| band, N = 16 / 20 / 24 | 11 / 6 / 3 | 6 / 3 / 0 | 15 / 12 / 8 | |
| trimmed gain code, N = 16 / 20 / 24 | 12 / 13 / 13 | 10 / 11 / 13 | 11 / 14 / 15 | |
| bandwidth after trim, N = 16 / 20 / 24 | 3.05 / 3.19 / 3.02 MHz | 3.18 / 3.16 / 3.32 MHz | 2.73 / 2.79 / 2.77 MHz | 2.25 to 3.75 MHz |
| bandwidth at gain code 16 (untrimmed) | 3.80 to 4.33 MHz | 4.09 to 5.13 MHz | 3.03 to 3.99 MHz | printed |
| jitter peaking, 1/32 LSB last step (the reset value in this rehearsal, now 1/64) | 0.52 dB | 0.53 dB | 0.60 dB | 1.5 dB |
| jitter peaking, 1/8 LSB last step | 1.65 dB | 1.75 dB | 1.98 dB | printed |
| cold start to within 100 ps, N = 16 / 20 / 24 | 35.2 / 35.4 / 35.1 us | 35.0 / 35.1 / 34.9 us | 33.8 / 34.7 / 35.4 us | 40 us |
| integrated jitter, 10 kHz to 25 MHz at 1.2 GHz (estimate) | 16.2 ps | 13.5 ps | 18.2 ps | 12 ps (stretch 9) |
| share: control node / ring stages / detector / v2i / DAC / limit cycle / reference | 14.2 / 6.5 / 3.7 / 1.6 / 1.3 / 1.0 / 0.3 ps | 11.5 / 6.2 / 2.6 / 1.7 / 1.1 / 0.9 / 0.3 ps | 16.0 / 6.2 / 5.6 / 1.4 / 1.4 / 1.0 / 0.3 ps | |
| peak-to-peak jitter for 20 mV of supply ripple at 1 MHz | 1476 ps | 1744 ps | 1051 ps | 60 ps (stretch) |

![phase noise by source](doc/plots/noise_by_source_tt.png)

The jitter misses its 12 ps at every corner. The noise that all three ring stages share (the control diode, the base current, the `vbt` line and the pmos-side mirror) is fitted as one current into the control node; that current, mostly the control diode's flicker noise, leads, and the stages' own devices follow. On the drawn ring, whose stages run at 6/5 of the control current, the stages' own share is 6.5 ps at tt (6.8 ps in the release before, whose impulse-sensitivity run sampled the cycle less evenly: Design failures, "Sign-off over an hour: where the CPU time goes"; 8.1 ps on the schematic ring of the release before that). The ring has no supply regulator yet, hence the ripple figure.

### Oscillator (extracted) and blocks (schematic)

The ring bench with its real loads, on the drawn ring extracted with capacitance only (the ring bench of the `.ci/run` rehearsal on commit b8df8eb, whose crossing rows add -40 and 125 °C at each corner):

| corner | lowest band at code 0 | highest band at code 2047 | smallest overlap | largest band step / DAC span |
|---|---|---|---|---|
| tt | 0.544 GHz | 1.678 GHz | 77.8 % | 27.1 % |
| slow (125 °C) | 0.414 GHz | 1.369 GHz | 71.7 % | 32.9 % |
| slow at -40 °C | 0.398 GHz | 1.350 GHz | 78.0 % | 29.3 % |
| fast (-40 °C) | 0.719 GHz | 2.089 GHz | 81.0 % | 24.6 % |
| fast at 125 °C | 0.701 GHz | 2.022 GHz | 76.0 % | 27.2 % |

The drawn ring is 35.15 by 43.15 um, and each stage node carries about 12.4 fF of wiring (Oscillator document, section Layout). Against the bare schematic of the same sizes it runs at 0.75 to 0.77 of the schematic's frequency at the top of the range and 0.87 to 0.91 at the bottom, so its stage devices run at 6/5 of the control current to keep band 0 above 1.2 GHz at slow. The ring's own sign-off (`signoff/ring.toml`) lists the drawn ring as its one cell. Its bench (`benches/ring_alone.sp`) drives the ring as the IP does, with `vbt` and the DAC's full-scale current from a `res_high_po` reference through kit mirrors, kit inverters on the band pins and the output buffer's input and dummy devices as loads. It finds no DRC error in the kit's KLayout deck or Magic's full rules, matches the schematic in LVS, and meets `ring_range_high` on the extracted ring with 1.659, 1.372 and 2.082 GHz at tt, slow and fast against 1.2 GHz (`signoff run signoff/ring.toml` on commit 99aa94b), ending `SIGNOFF PASS` (Oscillator document, section Ring sign-off bench).

![drawn ring](doc/plots/ring_layout.png)

The temperature bench of the same run calibrates at one temperature extreme and holds the band: the code for 1.2 GHz at the other extreme lies 46.3 % of the DAC span inside its range at tt, 43.1 % at slow and 36.5 % at fast, against 10 %. At a fixed band and code the ring moves by 1.5 % at tt, 3.9 % at slow and 2.1 % at fast from -40 to 125 °C (`ring_drift` bench). The count deck reads 0.012 MHz between counts at 20 ns and 1.35 us (`ring_settle`, tt, rehearsal on commit bc9da2d). These are extracted-ring figures. The divider deck runs the three whole chains (output buffer, div2, div2 and div456 at N = 16, 20 and 24) from three 120° sines at 22 frequencies from 0.35 to 2.6 GHz, and every chain divides correctly at every frequency at tt, slow and fast and at the temperature extremes of slow and fast, against each corner's span from the ring's lowest frequency to its highest plus 20 % (`dividers` deck, `signoff sim` runs on commit bacf7d6, and the same at tt, slow and fast in the rehearsal on commit 15f2e99, schematic; Dividers document). The bias starts from a 0 V supply ramp, holds 6.6 to 16.6 uA per unit at every corner and at both temperature extremes, and settles within 1.7 us. After a supply dip to 1.0 V and after 10 us at 0 V it restarts with the full filter bypass, and the ring is at most 0.14 MHz off its final frequency when band search would start (bias bench, rehearsal on commit bc9da2d; Bias document). Its `vbt` line is filtered to a 22 kHz corner for the noise of the mirrors behind it. The v2i's gain rises 7.6 % a code on average, 8.3 to 79 uA/V at tt, and the chain bench reads the mixer's 100 MHz ripple 55.1, 47.1 and 35.8 dB down at the v2i at tt, slow and fast (schematic). The divide-by-4/5/6 is made of static flip-flops with hold delays and each divide-by-2 is fed back from its output inverter, so no flip-flop's input changes before its own evaluation of the same edge has finished: the div456 bench's race margin, read at a 5 ps step at the top of each corner's span with the top's own `cnt_clk` driver, is 90.7, 128.5 and 59.9 ps at tt, slow and fast (Dividers document). The reference buffer drives the integrate-and-dump, the comparator and the logic from a clock output of its own (`refc`), so the mixer's two reference gates carry equal loads, with 0.9 to 4.9 ps of skew between `refo` and `refo_b` at the corners and crossings (Reference buffer document), and `detector_zero` reads 0.0, 0.0 and 12.5 ps at tt, slow and fast (detector bench, rehearsal on commit bc9da2d).

### Logic

The `logic` bench of the `.ci/run` rehearsal on commit bc9da2d (RTL in Icarus under cocotb around the model on the committed fits) runs its cases on the slow, typical and fast fits: cold starts at N = 16, 20 and 24, unreachable targets, the track state, DAC presets through every bit boundary, band boundaries, polarity and count width, and loss of lock with recovery. Every case passes, and the Icarus reset test reads no unknown output after reset. `make lint` runs Verilator on both tops and a Yosys `read_slang` and `synth` pass. The sequencer's calibration registers, divider and gain search run on a clock gated by a `sky130_fd_sc_hd__dlclkp` cell, which stops in lock. The flow bench (`make flow`) takes the logic through the stock OpenROAD flow on sky130hd with both Liberty corners repaired, and times the routed block once per corner (ss_100C_1v60 and ff_n40C_1v95) with a 5 % derate: 0 violations after detailed routing, worst setup slack 0.085 ns at the slow corner and worst hold slack 0.135 ns at the fast corner, 3995 cells in 34,725 um². It then simulates its own routed netlist in Icarus under the logic bench's harness through a calibration and 1000 cycles of lock, checks it against the RTL on every cycle, and reads its power with that activity: 1.05 and 1.52 mW in lock and 1.49 and 2.17 mW in calibration at the slow and fast Liberty corners, 1.33 mW in lock at 1.8 V (same rehearsal; Logic document, section Power from activity). With the loop run's 5.99 mW at tt the IP draws about 7.3 mW in lock. The three planted faults of the main configuration (the twin-T's shunt unit, the band search keeping the farther band, the mixer's trim cells doubled) are each caught in the same rehearsal, and the ring's configuration catches its two by LVS there (a missing via between a hold pair and its stage node in the layout script, and a hold device tied to the wrong stage in the schematic alone).

### Open items

Every figure not yet met and every part not yet built stands in `signoff/pending` with its reason. In short: integrated jitter (16.2, 13.5 and 18.2 ps at tt, slow and fast against 12 ps, led by the control mirror's flicker noise, after three recorded attempts); `make corners` not yet rerun whole on the drawn ring (on the schematic ring it missed `detector_zero`, `v2i_step_low` and `band_step` at one crossing each, and `detector_zero` now holds at every crossing); the model and the loop at the four crossings; the reference input's duty and edge range; a supply dip that ends above the bias's trip level, which still leaves the ring tens of MHz off if calibration restarts then. `make whole-loop` has not been run at the three corners on the drawn ring.

The rehearsal on commit bc9da2d (`.ci/run` on a fresh clone beside a copy of the shared documents, empty HOME, on this 8-core machine with nothing else running; load average 1.08 at its start, left from the runs before it, and 6.22 at its end) ended green in 1660 s (27.7 minutes): 343 tests passed, `SIGNOFF OPEN mixlock` with 56 of 57 spec rows met (jitter open) in 1413 s and the three planted faults caught in 196 s, and `SIGNOFF PASS ring` with its two faults caught. The loop benches took 13 to 16 minutes a corner. A second rehearsal on commit 91f802b, which adds documents, one method shared by the flow bench's two openroad sessions and a source line in the datasheet generator, gave every sign-off figure the same and took 1718 s (load average 1.26 at its start and 6.67 at its end). The rehearsal on commit 15f2e99 had taken 64.1 minutes on this 8-core machine with nothing else running, and a review of that release on a fresh clone 36 minutes (2166 s, on a machine whose core count and load were not recorded); its fits were keyed on the whole netlist, so the planted mixer fault refitted every deck (Block-bench fits document).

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

One test case is a listed miss, marked as an expected failure so that it is kept without failing CI: on the fast fit of the ring scaled for noise, with the accumulator's last step at 1/64 LSB, the loop model closed 3 LSB below the settled code balances its decisions at cycle 72, two cycles after the bound of `test_closing_off_the_settled_code_balances_by_the_settling_time` (`tests/test_closing.py`).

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
