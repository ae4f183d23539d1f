Block-bench fits
================

The loop model takes its parameters from transistor runs of the blocks at the same corner. ``benches/fits.py`` runs those benches and writes them into one JSON fit file per corner, which ``model.load_fit`` reads. It runs as the command bench ``fits``, writes ``fit.json`` in the run folder and prints a few key figures. The bench is kept out of ``signoff/mixlock.toml``, because the model and loop benches run the same fits at every corner; ``benches/fits.toml`` holds its entry, and ``make fits`` appends it to a copy of the configuration under ``build/fits``. The model and loop benches call ``fit_corner(corner)`` inside their own runs.

Every deck includes the corner's model header and cell netlist from signoff, so the ring runs as its extracted layout (capacitance only) and the other blocks as schematics with their junction areas and estimated wire loads. The fit file records this in its ``view``. Each block is loaded by its next stage. Every deck uses ngspice's default solver. KLU ran the transient decks about a tenth faster with the same waveforms, but on the circuits scaled for noise it stopped the v2i's gain run at fast on a time step of 2.5e-21 s at 14.2 us, where the default solver runs the same deck through, and it breaks ``.noise``. Single-threaded ngspice runs go side by side in the corner's own folder, three at a time for ``make fits``, six for the model and loop benches and one beside the whole-loop run, and a failed run, a failed measure or a missing output fails the whole fit. The loop benches' fits leave out the impulse-sensitivity and noise runs and the noise section, because they read no noise.

Within one sign-off run the model and loop benches at a corner share their fit runs (``benches/fit/shared.py``). The first bench to start a run holds its lock and keeps the result in the store, the ``.fit_runs`` folder of the run tree. The other bench waits for the lock and reads the result, and its fit file lists each borrowed run and the folder that made it under ``shared_runs``. A run that fails leaves nothing, so the waiting bench runs it again itself, and a result or block list that cannot be read fails the fit. Outside a sign-off run, or with another ``--out``, every run is made.

A run is keyed on what its decks simulate, and on nothing else:

.. list-table::
   :header-rows: 1

   * - Part of the key
     - Taken from
   * - function and arguments
     - the fit function's module and name, and its pickled arguments
   * - corner
     - name, supply, temperature, the text of the model header, and the process, resistor and capacitor corners
   * - code
     - every Python source under ``benches/`` and ``measure/``
   * - blocks
     - the netlist text, comment lines dropped, of each subcircuit that the run's decks instantiate, with the subcircuits that those instantiate in turn

The blocks are read from the decks that the run writes. The store keeps, beside each result, the list of blocks that the run's decks instantiated, and a later run with the same function, arguments, corner and code looks for a result under the key that this list gives with its own netlist. Kit devices are covered by the model header. A deck that instantiates a subcircuit that the netlist does not hold fails, and so does a stored list that names a block missing from the netlist. Source files under ``circuits/`` are not part of the key, since the netlist carries each block's text.

A planted fault in one block therefore refits only the decks that hold it. signoff runs each fault as a sign-off run of its own, with its output in ``faults/NAME/run`` under the main run's output folder, so the bench's run folder is ``OUT/faults/NAME/run/spec/BENCH/CORNER``. Such a run takes the store of the enclosing run, ``OUT/spec/.fit_runs``, when that run's ``spec`` folder exists, and its own otherwise. Every result there was made from the same decks on the same block text, so it holds exactly for the fault's run. signoff empties the whole output folder, store included, at the next run. Under the sign-off's planted mixer fault (trim cells of 6 units in place of 3), the decks that hold the mixer run again: the three mixer decks, the amplifier, the four v2i decks, the intdump, the comparator seeds (their input common mode comes from the intdump), the detector and v2i noise, and the two noise runs whose held current includes the v2i's offset, besides the supply-step and pole runs, which keep the v2i.

``make fits`` runs the bench at tt, slow and fast in turn and copies the three files to ``tests/cases/fit_tt.json``, ``fit_slow.json`` and ``fit_fast.json``. The files are generated, and carry a ``generated_by`` field that says so.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Fit field
     - Deck
     - Figure
   * - ``mixer``
     - refbuf, mixer, amplifier, intdump and comparator, reference through 50 ohm, divided clock through 200 ohm with 100 ps edges, three decks of segments of three reference periods
     - mean of mixp - mixn over the last two whole periods of each segment, at 15 delays from -1.75 to +1.75 ns, with mute and with trim_p at quadrature
   * - ``amp``
     - muted mixer, amplifier with its input notch and output RC, v2i at gain 16 on the ring's control input, AC
     - DC gain and two real poles from (outp - outn) / (inp - inn), fitted down to -10 dB, where the notch is still far off
   * - ``v2i``
     - muted mixer and amplifier, a differential source in series with the v2i inputs, output into the ring's control input with the DAC's mid-code current from mirrors, four transients of eight gain codes each that step the gain code and the input
     - Gm and output current at equal inputs for each of the 32 codes, every code measured from five input steps of 5 mV held 40 ns, and the current from the zero-input value at which Gm has halved (gain 16, 2 us ramp over ±1.4 V, mean of both sides)
   * - ``ring``
     - ring with the DAC's current at each held code from mirrors, the v2i's output at gain 16 from bias mirrors, output buffer and first divide-by-2 with the gates behind them as capacitors, one transient per band that steers one mirror per code into ``ctl`` in turn
     - frequency at codes 0, mid and full scale, and the gain for a 4 uA step of control current at mid-code
   * - ``ring.supply_hz_per_v``
     - the same oscillator with the muted mixer, amplifier and v2i in place of the mirrors, at the band and code nearest 1.2 GHz, with a 50 mV supply step
     - change of frequency per volt
   * - ``ring.pole_hz``
     - the oscillator of the supply run with p1 held at mid-rail, AC current into ctl
     - the lower -3 dB frequency of ctl and of the pmos mirror node
   * - ``dac``
     - the DAC (coarse part and both tracking parts) into the ring's control input with the v2i's output from bias mirrors, one transient through the 64 coarse codes at tracking code 0 and one through the 65 tracking codes at coarse code 31, each state held 100 ns (the first 400 ns) and read over its last 30 ns, nominal and at seeds 1 to 5
     - the current at code 0, each coarse code's and each tracking code's current above its sweep's first state, and the mean tracking cell as the LSB
   * - ``intdump``
     - muted mixer with a held differential source in series, intdump, comparator load
     - (outp - outn) 1 ns after the closing edge per volt of held input
   * - ``comparator``
     - comparator with mismatch drawn from seeds 1 to 8, inputs at the intdump's output common mode, reference through refbuf
     - input offset by 12 bisection steps over ±40 mV, each one decision at a clock edge

Each ring segment is counted over its last 10 ns, which holds at least four periods in the slowest band at the slow corner. The mixer's delay is that of the divided clock at the mixer's input, from a quarter period after the reference edge at the reference pin, so the reference buffer's delay is part of the characteristic. The divided-by-4/5/6 is left off the ring decks, because it loads the ring only through three buffered stages. The DC decks hold p1 at mid-rail, because the balanced ring is a hard operating point. The v2i is measured in a transient, because every step of a DC sweep with the bias falls back to source stepping, and at the fast corner that put eight of the 32 codes on another operating point (Gm up to 680 uA/V). Each code is held 3 us before its steps, since a code change disturbs the bias lines for microseconds. The bands near 1.2 GHz run first, and the noise runs start as soon as the band nearest 1.2 GHz is settled.

The band, gain, impulse-sensitivity and DAC runs need the v2i only for its current into ``ctl`` at gain 16 with equal inputs, so they take it from kit-device mirrors of the bias (``held_v2i`` in ``benches/fit/common.py``) and hold no mixer, amplifier or v2i. That current is not constant. At tt it falls by about 2.6 uA per volt of control voltage and crosses zero near 0.73 V, and the control voltage moves with band and code. The mirrors are therefore the v2i's own tail stacks, pmos loads and output rows at gain 16, with the switched rows off at their sources, and they give the v2i's output current within 0.03 uA from 0.3 to 1.1 V at tt, slow and fast. Against the same decks with the muted mixer, amplifier and v2i, on bands 0, 3, 8 and 15 at tt, slow and fast, the frequencies at codes 0, mid and full moved by at most 20 ppm and the gain for the 4 uA step by at most 0.013 %, and a band run took 0.77 to 0.92 times as long. The DAC run's LSB and bit currents moved by at most 3.5e-5 of their value, at fast (``ring.band_run`` and ``integral.dac_run`` on both decks from a script, two runs side by side, netlist of a ``signoff sim`` model run at tt on commit 1208359, ring extracted, other blocks schematic, with the tt run's model header edited to each corner's model files, supply and temperature). Without the switched rows, whose drains load ``ctl``, the frequencies came out up to 190 ppm high, and with single-device tails as well up to 300 ppm. The supply-step and pole runs keep the v2i behind the muted mixer and amplifier, because the v2i's response to the supply and its output impedance are part of their figures. The device-noise runs hold the DAC and v2i as their bias-point current.

The DAC's 217 devices and 140 lines are held only in the DAC's own table and noise runs. Every other deck that needs the DAC's current at a held code takes it from kit-device mirrors of the DAC's sources (``benches/dac_mirror.py``) at the code's load split: the coarse units as one device on ``vbt``, and the tracking cells as one device on a copy of the tracking reference chain. The band run holds one mirror for mid-code and one for full scale, each steered by a pair of the coarse part's switches into ``ctl`` in its own segments and into a node held at 0.6 V otherwise, and at code 0 both are steered away. A mirror left open at its drain would change its gate charge on the ``vbt`` line, whose filter settles in microseconds. Against the same band run with the DAC itself stepped through the codes' load splits, band 3 at tt came out within 25 ppm at codes 0, mid and full scale and within 0.03 % in gain, in 13 s against 26 s (``ring.band_run`` and the same deck with the DAC from a script, one run each, ring extracted, other blocks schematic). Each of the DAC's two sweeps is one transient with its states in turn, because a separate operating point per code put some codes of the fast corner on a wrong state in the binary DAC's run, and the first state is held longest because the tracking cells' reference line settles slowly. Against holds of 200 ns and reads of 50 ns, no coarse or tracking step moved by more than 0.01 LSB (one run at tt, schematic DAC, ``integral.dac_run`` from a script on this branch). The two sweeps share the state at coarse code 31 and tracking code 0, and a fit whose sweeps read it more than 1 LSB apart fails, which also checks that a seed's two decks drew the same devices. The nominal sweeps read it 0.35 and 0.33 LSB apart at tt and slow, the coarse sweep low, where its steps agree within 0.01 LSB with the longer holds. The fit's ``dac.seeds`` holds the same tables at the sign-off's fixed-seed samples 1 to 5, and ``dac.worst_seed`` names the one with the largest tracking step in its own mean cells. The seed runs are made with the noise runs, so the loop bench's fits leave them out.

The two-pole fit solves 1/H = (1 + a s + b s^2)/G by least squares. Where the pair comes out slightly complex, the file gives the double real pole that fits best, and the extra field ``amp.quality`` (sqrt(b)/a, 0.5 for a double pole) says how far the pair was from real. ``amp.ripple_100mhz_db`` is the response at 100 MHz against DC.

Extra fields
------------

The file carries these optional fields beside the ones the model reads.

.. list-table::
   :header-rows: 1

   * - Field
     - Meaning
   * - ``amp.quality``, ``amp.ripple_100mhz_db``
     - quality factor of the fitted pair, and the response at 100 MHz (dB against DC)
   * - ``ring.near_target``
     - band and DAC code nearest 1.2 GHz, where the supply, pole and noise runs are made
   * - ``ring.pole_ctl_hz``, ``ring.pole_vpg_hz``
     - -3 dB frequencies of ctl and of the pmos mirror node for a current into ctl
   * - ``noise.ring_f_hz``, ``noise.isf_phase``, ``noise.isf_s_per_c``
     - frequency of the sensitivity run, and the measured sensitivity against phase
   * - ``noise.control_parts``
     - short-circuit noise current into ``ctl`` and into ``vpg`` (A^2/Hz on the ``noise.control_a2_per_hz`` frequencies), and the ring's gain from each node (Hz/A)
   * - ``dac.track_coarse``, ``dac.coarse_track``
     - the coarse code held in the tracking sweep, and the tracking code held in the coarse sweep
   * - ``dac.largest_step_lsb``, ``dac.smallest_step_lsb``
     - the largest and smallest tracking step in mean cells, also in each ``dac.seeds`` entry
   * - ``wall_s``, ``run_s``
     - wall time of the fit, and each run's time (s)

Mismatch
--------

A command bench runs once for each corner, so the comparator decks and the DAC's sample decks draw their own mismatch. Each sets ``MC_MM_SWITCH=1`` after the model header, and puts ``.option seed=N`` ahead of the header, because ngspice takes the first seed option it reads and the header carries its own.

Noise
-----

Every noise figure is an estimate from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in transient.

The ring's impulse sensitivity comes from one transient with two copies of the oscillator at the band and code nearest 1.2 GHz. One copy takes 20 charge kicks of 2 fC into p1, four cycles apart and each a twentieth of a cycle further into it. The delay that each kick adds to the kicked copy's p1 edges, against the other copy, divided by the charge, gives the sensitivity h (s/C) at that phase.

Device noise comes from ``.noise`` of the ring held at eight instants of one cycle of the same transient. Each stage's node is held at its voltage by a source, and the current into each source is weighted by that node's sensitivity at that instant, shifted by the node's delay after p1. The control node ``ctl`` and the pmos mirror node ``vpg`` are held at their operating voltages too, so only each stage's own devices are weighted. The DAC and the v2i are replaced by their bias-point current, because their noise has its own fields. For each stage the weighted noise S_j(f) (1/Hz) at the eight instants gives a low-frequency part, the square of the mean of sign(h_j) sqrt(S_j), and a white part, the mean of S_j less that square at 1 GHz. The stages add in power, and

   L(f) = 10 log10( f0^2 S(f) / (2 f^2) )

in dBc/Hz at offset f from the oscillation frequency f0.

Sources that all three stages share cannot be weighted this way. They enter through the nmos on the falling edge and through the pmos leg on the rising edge, so their terms cancel in the mean where they add in the ring, and their stages add in amplitude, not in power. They are the base current with the ``vbt`` line behind it, the control diode ``xnd``, and the pmos-side mirror ``xnm`` and ``xpd`` that sets ``vpg``. Their noise is the short-circuit current into ``ctl`` and into ``vpg``, each held at its operating voltage, in one ``.noise`` deck with the ring at the same band and the DAC and v2i at their bias-point current. One transient at the same band and code steps 4 uA into ``ctl`` and then, alone, into ``vpg``, and the ratio of the two frequency steps refers the ``vpg`` current to ``ctl``. The two currents come from separate devices and add in power:

   S_ctl(f) = S_i,ctl(f) + (K_vpg / K_ctl)^2 S_i,vpg(f)

The model turns S_ctl into frequency noise with the band's Kf, as it does the DAC's current. At tt K_vpg / K_ctl is -0.71, and the pmos-side mirror gives about an eighth of the control node's noise power in the loop's jitter band (model bench at tt, schematic). The ``vbt`` noise that reaches the DAC's mirrors is in the DAC's field and is not correlated with the base current's share in the model, which reads the sum low by at most their cross term.

The detector noise is ``.noise`` of the mixer (one switch state, mute off), the amplifier and the RC at the v2i inputs. The v2i noise is its output current at gain 16 with its inputs held by noiseless sources at the amplifier's output levels. The DAC noise is its output current at mid-code. Each current flows into the ring's control input through a zero-volt source that a current-controlled source reads out. The reference floor is a constant of -150 dBc/Hz, a typical crystal reference, since the specification gives none.

Time
----

A fit took 259 s of wall time at tt, 287 s at slow and 302 s at fast (``make fits``, schematic, three runs side by side on a shared machine). The ring decks take about two thirds of the simulator time, and the two-copy sensitivity run is the longest single run. The file records the wall time (``wall_s``) and each run's time (``run_s``).

The model bench at tt was run with ``signoff sim`` on commit e623dfc, before the fits were keyed on their blocks and the v2i was held by mirrors, and on commit 6e46252 after, ring extracted and other blocks schematic, on a machine shared with other runs. Each was also run under the mixer fault in a patched copy of the project, with its output in the clean run's ``faults/mixer_trim_cells/run`` as signoff places a fault's run, so that after the change it found the clean run's store. Processor time is the user and system time of the whole bench.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Processor time
     - Fit wall time
     - Fit runs made
   * - before, clean
     - 2 min 45 s
     - 558 s
     - 104 s
     - 44 of 44
   * - before, mixer fault
     - 3 min 3 s
     - 614 s
     - 152 s
     - 44 of 44
   * - after, clean
     - 1 min 57 s
     - 454 s
     - 88 s
     - 44 of 44
   * - after, mixer fault, store of the clean run
     - 1 min 23 s
     - 273 s
     - 55 s
     - 23 of 44

The load average was about 9 before and 6 to 8 after. Two earlier runs after the change, before the transient decks took the KLU solver, gave the same figures within one unit of the fifth digit, the clean one in 2 min 40 s and 482 s at a load of about 8, and the fault's in 1 min 3 s and 272 s. Under the fault the band runs, the impulse-sensitivity and gain runs, and the DAC and its noise were read from the clean run's store, and the fault was caught (trimmed bandwidth 1.78 MHz at N = 16, 1.79 MHz before the change, against the specification's 2.25). The clean run after the change chose the same codes at N = 16 and 20 and a DAC code of 931 in place of 928 at N = 24, and gave trimmed bandwidth 2.912 to 3.063 MHz against 2.928 to 3.058, peaking 0.69 dB against 0.56 and jitter 16.24 ps against 16.25. The fitted frequencies moved by at most 10 ppm and the gains by at most 0.013 %. The model's bandwidth and peaking are that sensitive to the fit: a 10 ppm change of every fitted frequency alone, with the fit and codes otherwise those before, moved the peaking at N = 16 from 0.55 to 0.46 dB and the trimmed bandwidth at N = 16 by 0.5 % (``python3 -m benches.model --fit`` with given codes).
