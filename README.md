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

LOOP_RESULTS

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
