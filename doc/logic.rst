Logic
=====

The logic runs on the reference clock (``ref``, 50 MHz) and is written in
SystemVerilog in ``rtl/``, one module a file. This release contains the
register block (``regs``), the integral accumulator with its sigma-delta
(``accumulator``) and the top ``mixlock_ctrl``, which has a track state for
starting the loop from preset codes. The sequencer, frequency counter, gain
trim and lock detect are not part of it, so ``trim_test``, ``locked`` and
``cal_fail`` are held at 0 and ``cnt_clk`` is not used.

``rst_n`` resets the logic asynchronously. Its release is synchronised by two
flip-flops, so the logic leaves reset on the second rising ``ref`` edge after
``rst_n`` rises.

Ports
-----

============================ ====== ==========================================
Port                         Dir.   Function
============================ ====== ==========================================
clk                          in     reference clock (``ref``)
rst_n                        in     reset, active low
psel, penable, pwrite        in     register port control
paddr[3:0]                   in     register address
pwdata[15:0]                 in     write data
prdata[15:0]                 out    read data
cmp                          in     comparator decision, 1 raises the DAC code
cnt_clk                      in     counter clock (not used yet)
band[3:0]                    out    ring band code
dac[9:0]                     out    integral DAC code
gain[4:0]                    out    v2i gain code
nsel[1:0]                    out    div456 ratio select
mute                         out    holds the mixer quad
trim_test[1:0]               out    mixer trim steering (0)
locked, cal_fail             out    status (0)
============================ ====== ==========================================

Registers
---------

The register port follows APB timing without wait states. A write takes a
setup cycle (``psel`` high, ``penable`` low) and an access cycle (both high),
and the register changes on the rising ``ref`` edge that ends the access
cycle. ``prdata`` follows ``paddr`` combinationally and is valid during the
access cycle. Each address holds one 16-bit register. Bits not listed, and
addresses 7 to 15, read as 0 and ignore writes.

======= ======== ====== ====== ======= ===========================================
Address Register Bits   Access Reset   Function
======= ======== ====== ====== ======= ===========================================
0x0     control  0      RW     0       track: 1 enters the track state
0x0     control  1      RO     0       reserved for the calibration start
0x1     band     3:0    RW     0       drives ``band``
0x2     dac      9:0    RW     512     DAC code outside the track state, and the
                                       accumulator preset
0x3     gain     4:0    RW     16      drives ``gain``
0x4     nsel     1:0    RW     2       drives ``nsel``, keeps its value when 3
                                       is written
0x5     status   0      RO     0       locked
0x5     status   1      RO     0       cal_fail
0x6     code     9:0    RO             DAC code as driven on ``dac``
======= ======== ====== ====== ======= ===========================================

Track state
-----------

Outside the track state ``mute`` is 1, ``dac`` equals the dac register and the
accumulator is held loaded with it (integer part from the register, fraction
and sigma-delta state cleared). No comparator decision is captured.

Writing 1 to the track bit enters the track state on the rising edge that ends
the access cycle (R0). ``mute`` falls and ``dac`` switches to the accumulator
code, which at that moment equals the dac register, so the code does not step.
The decision taken on R0 covers a muted period and is discarded. The first
decision used is the one taken on the next rising edge (R1), and the 64-decision
count of the accumulator starts with it. Writing 0 leaves the track state and
restores the register code on the same edge.

Accumulator
-----------

The accumulator holds 10 integer and 6 fraction bits, so one unit is 1/64 of a
DAC step. Every captured decision adds or subtracts a step, and the size of the
step depends on the number of decisions since the track state was entered.

=============== ============= ========
Decisions       Step (units)  Step (LSB)
=============== ============= ========
1 to 64         64            1
65 onwards      8             1/8
=============== ============= ========

The value saturates at 0 and at 1023 + 63/64. A first-order sigma-delta adds
the fraction to a 6-bit residue on every cycle, and its carry is added to the
integer part to form the DAC code, which saturates at 1023. With the fraction
held, the mean DAC code over any 64 cycles equals the accumulator value exactly.

Timing
------

The comparator decides on the rising ``ref`` edge that closes an integration
half. The logic captures ``cmp`` on the following falling edge (10 ns later at
50 MHz), and the accumulator and the DAC code register update together on the
next rising edge. A decision therefore reaches ``dac`` one reference period
after the comparator made it. A change of ``cmp`` after a falling edge is not
seen until the next falling edge.

Co-simulation
-------------

The loop run uses ``mixlock_cosim``, a wrapper for the ngspice ``d_cosim``
model compiled by Verilator. Because vlnggen reorders ports, the wrapper has
one input vector (``stimulus[23:0]``) and one output vector
(``response[25:0]``). The first node in each ``d_cosim`` port list is the top
bit of the vector.

========== ============ ==============================
d_cosim    stimulus     Input
========== ============ ==============================
0          23           ref
1          22           rst_n
2          21           cmp
3 to 6     20 to 17     preset band[3] to band[0]
7 to 16    16 to 7      preset dac[9] to dac[0]
17 to 21   6 to 2       preset gain[4] to gain[0]
22, 23     1, 0         preset nsel[1], nsel[0]
========== ============ ==============================

========== ============ ==============================
d_cosim    response     Output
========== ============ ==============================
0 to 3     25 to 22     band[3] to band[0]
4 to 13    21 to 12     dac[9] to dac[0]
14 to 18   11 to 7      gain[4] to gain[0]
19, 20     6, 5         nsel[1], nsel[0]
21         4            mute
22, 23     3, 2         trim_test[1], trim_test[0]
24         1            tracking (track state)
25         0            decision (captured ``cmp``)
========== ============ ==============================

After reset the wrapper writes band, dac, gain and nsel from the preset inputs
and then sets the track bit, through the register port and clocked by ``ref``.
The first write starts on the second rising edge after ``rst_n`` rises, and
each write takes two cycles, so ``tracking`` rises on the 12th rising edge
after the release. The first decision is taken on the 13th edge, captured on
its falling edge and reaches ``dac`` on the 14th. The count holds when
``rst_n`` is released while ``ref`` is low. The smoke deck drives the first 12
edges after the release at a 2 ns period and starts the 50 MHz reference with
the 13th.

The instance in the smoke deck lists the bridged nodes in vector order, and
the model sets the output delay, which defaults to 1 ns::

    alogic [d_ref d_rst_n d_cmp d_b3 d_b2 d_b1 d_b0 d_d9 d_d8 d_d7 d_d6 d_d5
    + d_d4 d_d3 d_d2 d_d1 d_d0 d_g4 d_g3 d_g2 d_g1 d_g0 d_n1 d_n0]
    + [q_b3 q_b2 q_b1 q_b0 q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0
    + q_g4 q_g3 q_g2 q_g1 q_g0 q_n1 q_n0 q_mute q_t1 q_t0 q_track q_dec]
    + mixlock_logic
    .model mixlock_logic d_cosim simulation="build/cosim/mixlock_cosim.so"
    + delay=10p

The library is built from the project root with::

    mkdir -p build/cosim
    cd build/cosim && rm -f .so && ngspice vlnggen ../../rtl/mixlock_cosim.sv \
        ../../rtl/mixlock_ctrl.sv ../../rtl/regs.sv ../../rtl/accumulator.sv \
        && mv .so mixlock_cosim.so

vlnggen names the library after a ``.v`` source and writes ``.so`` when all
sources are ``.sv``, hence the rename. It exits with 0 even when Verilator
fails, so the missing file is what stops the build. The library path is opened
relative to the directory ngspice runs in, not the source path.

Verification
------------

==================================== ==========================================
Testbench                            Checks
==================================== ==========================================
tests/rtl/accumulator_tb.sv          preset load, step schedule, sigma-delta
                                     mean, both saturation ends, polarity
tests/rtl/mixlock_ctrl_tb.sv         reset values, register writes and reads,
                                     nsel 3 refused, track entry and exit,
                                     first decision, capture edge, schedule
                                     restart on re-entry
tests/cases/cosim_smoke.sp           the library in ngspice, with preset
                                     writes, track entry on the 12th edge,
                                     first capture and step, and one LSB a
                                     cycle up and down
==================================== ==========================================

``tests/test_rtl.py`` runs the two Icarus testbenches (``iverilog -g2012``),
``verilator --lint-only -Wall`` on both tops, and builds the library in a
scratch folder to run the smoke deck.
