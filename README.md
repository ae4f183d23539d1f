# suksa-mixlock

suksa-mixlock is a core-clock PLL for SKY130. It multiplies a 50 MHz reference by N = 16, 20 or 24 and delivers 0.8, 1.0 or 1.2 GHz through its own duty-cycle corrector into a 500 fF clock-spine input, from 1.8 V ± 5 % over -40 to 125 °C. The loop has no charge pump. A Gilbert-cell mixer compares the reference with the divided clock and settles at quadrature. Its output drives a continuous proportional path (feedback amplifier, RC poles and a V-to-I converter) into a current-starved ring, and an integral path in which an integrate-and-dump and a clocked comparator step a digital accumulator that drives a 10-bit current DAC.

```
 ref ─► refbuf ─┬──────────► mixer ─┬─► amp + RC ─► v2i ──────────┐ fine current
                │              ▲    └─► intdump ─► comparator ──┐  │
                │              │ div, div_b                cmp  │  ▼
                │   div456 ◄── div2 ◄── div2 ◄── outbuf ◄── ring ◄── control current sum
                │     ▲ nsel     cnt_clk          │          ▲ band      ▲
                ▼     │                           ▼          │           │
             logic: registers, accumulator, track state ─────┴── dac ◄───┘ dac[9:0]
                                                dcc ─► clk_out (500 fF spine input)
```

## Results

The whole transistor loop locks at 1.2 GHz at the typical corner with the logic in Verilator co-simulation. Every figure below is from a schematic run (no layout is extracted yet). The loop figures come from one run of the loop bench at tt (`signoff sim signoff/mixlock.toml loop --corner tt`), read over the 20 reference cycles before the 1 ns phase step.

| figure | value | limit |
|---|---|---|
| lock error (largest divided-edge deviation) | 17.6 ps | 100 ps |
| settling from a 1 ns start error, to within 50 ps | 740 ns | 2 us |
| spur at 50 MHz offset | -52.0 dBc | -30 dBc |
| spur at 100 MHz offset | -35.0 dBc | -30 dBc |
| power, whole loop with corrector and 500 fF spine load | 5.66 mW | 16 mW |
| share of up decisions of the integral path | 40 % | 25 to 75 % |
| DAC code over the lock window | 2 LSB peak-to-peak, 1 LSB net | |
| mean v2i current | 0.39 uA | |
| offset from quadrature | -22 ps | |
| presets found on the corner's blocks | band 3, DAC 413, gain 26 | |

![lock transient](doc/plots/lock_transient_tt.png)

Supply current by block in the same run (uA): dcc 1417, ring 825, mixer 276, outbuf 229, amp 110, dac 80, v2i 75, div2 pair 50, bias 21, comparator 21, intdump 20, div456 13, refbuf 8.

The preset DAC code of 413 came from frequency counts on the oscillator's own deck, and the loop settled at code 385, so those counts read about 4.7 MHz low at tt. The integral path walks the difference out within 0.7 us.

The same bench locks at the slow corner with a lock error of 39 ps and at the fast corner with 30 ps (settling 1100 ns and 380 ns). At the slow corner the integral path still walks down over the lock window (every decision down, the DAC code 3 LSB lower, the edge 103 ps early), so `lock_balance` stands pending there. At the fast corner the up share is 50 %.

The ring bench (`signoff sim signoff/mixlock.toml ring`, schematic with its real loads) gives:

| corner | lowest band at code 0 | highest band at full code | smallest band overlap | largest band step / DAC span |
|---|---|---|---|---|
| tt | 0.608 GHz | 1.619 GHz | 36.9 % | 65 % |
| slow | 0.547 GHz | 1.433 GHz | 24.5 % | 78 % |
| fast | 0.701 GHz | 1.930 GHz | 36.9 % | 65 % |

The model, the calibration logic, the logic's bench and flow and the drawn ring are not built, and the band step exceeds the plan's 40 % of the DAC span. Each open item stands in `signoff/pending` with its reason.

## Running it

The project needs ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, Python 3.11 with numpy and pytest, and the SKY130 kit under `$PDK_ROOT`. Sign-off uses the `signoff` command, a tool the project needs but does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. Until then the run ends `SIGNOFF OPEN`, and every figure not yet met stands in `signoff/pending` with its reason.

Build the co-simulation library and run the whole transistor loop at the typical corner:

    make cosim
    signoff sim signoff/mixlock.toml loop --corner tt

Run the project's tests:

    make test

`.ci/run` installs what it uses, builds everything, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit per block on kit devices, and the analog top `mixlock.spice` |
| `rtl/` | the logic in SystemVerilog and its co-simulation wrapper |
| `benches/` | the ring, detector and loop benches, block benches under `blocks/`, the behavioural bring-up deck under `bringup/` |
| `measure/` | measurement code for the loop bench (edges, lock error, spur, duty, power) |
| `tests/` | pytest tests of the measurement code and the Icarus testbenches of the logic |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, logic and measurement reference |
