Real-number model
=================

The model stands in for the analog part of the channel in records too long for transistors, such as the
code-density test. It is ``model/pestac_model.sv``, run with the unchanged conversion control and the bench Gray
counter of ``bench_rtl/pestac_bench.sv``, and it has the transistor channel's ports towards the logic. Its
parameters are fitted at each corner from block runs that the same bench makes first, so a change to a block
reaches the model without anyone copying a number.

The model benches compile it with Verilator, which runs the code-density test about ten times faster than Icarus.
The first 256 photons of each part of that test, and every photon of the agreement run, are run in Icarus as
well, and the bench fails unless both simulators give the same codes. The logic's own benches keep Icarus.

Equations
---------

Each charging stage holds 0 V in reset and its pedestal Vos once released. When its CHARGE falls after a time
t it holds

   V = Vos + S·(t − t_d)

and from then on moves by its droop D, in V/us, until the next reset. The reference is a table of VREF against
the time since CHARGE_REF rose, sampled every quarter of a CLK period, so the ramp's start and its curvature
reach the codes as they are. At each CLK edge while a pair is unparked, the comparator decides
VREF > V + Voff(V), and COMP follows after the decision delay if the strobe window is still open. Voff is
straight between the fitted levels and flat beyond them, and is taken at the level that the stage held.

Fit
---

``pestac/fit.py`` simulates the channel's analog blocks (the drawn ramp core's extraction, the gate drivers, the
clock buffer and the comparator) through the corner's header and netlist that signoff gives a command bench.
Sources through 2 kOhm stand in for the logic's outputs, switching 52 ps after each CLK edge as in the channel
benches. Three runs are made one after another on one thread each:

=================== ==================================================================================
run                 what it gives
=================== ==================================================================================
stage 1, stage 2    the stage is charged for 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 1.25, 9.5 and 17.5 ns,
                    held 200 ns and converted. The pedestal, the held level just before the pair
                    unparks, the preamplifier output ahead of the first three strobes of each short
                    charge, the threshold and decision delay of each long one, and the reference of
                    the last conversion, which runs to edge 137
hold                both stages charged for 17.5 ns and held 3 us with the pairs parked: the droop,
                    fitted from 1 us on
=================== ==================================================================================

S and t_d come from a least-squares line through the held levels of the three long charges, taken back to the
end of the charge. For a long charge the threshold lies between the strobe that decided high and the one before
it, where the preamplifier output (``drain_held`` less ``drain_ref``) crosses zero, and Voff is the table's VREF
there less the model's V at that time.

The short charges give the first three strobes. A strobe's preamplifier output is positive for the short levels
that it decides high and negative for the others, so its threshold lies between two neighbouring short charges,
where a straight line through their two readings crosses zero, and Voff is the table's VREF at that strobe less
the line's V at that charge time. Voff there also takes in how far a short charge falls short of the stage's
line. A CHARGE pulse under about 0.2 ns reaches the switch as a runt, so a 0.1 ns charge holds about 0.9 mV
less than the pedestal at tt, and the short charges lie close together below 0.2 ns. The first strobes' Voff
points are where the model gets the width of code 0 and of the codes just above it. Where the latch disagrees with the preamplifier, the threshold is put on the strobe that the latch chose
and the fit prints a note. At tt this happens for stage 2 at 9.5 ns, where the preamplifier output is within a
few mV of zero at the deciding strobe.

The rounds are laid out as the channel's 160-edge frames leave a stage. Each stage run first releases its stage
at edge 56, after the follower bias has recovered from power-up, and resets it for 22 edges between rounds. In an
earlier layout the first round started at edge 8 and the resets lasted 4 edges. Its 9.5 ns level then read
2.1 mV lower as a first round than as a second one, and a 17.5 ns level 1.5 mV lower right after another
17.5 ns round (tt, a stage deck of the fit with four rounds, run by hand with ngspice). The fitted Voff came out at −0.95, +2.16 and
+0.97 mV, against −0.21, +0.80 and +1.81 mV with the present layout.

The held node goes on rising for about 100 ns after CHARGE falls (6 mV at code 8 and 56 mV at code 112 at tt)
while the comparator's follower catches up. The fit therefore reads each level after 200 ns, so the model holds
the settled level. With CLK running the level then falls by about 0.4 mV more over the next 800 ns at code 112
and 0.3 mV at code 60, which the model does not show. The hold run, with CLK at rest, instead rises by 0.8 mV
over that time, and its droop is taken from 1 us on. A photon within about 100 ns of the end of a frame is
converted before its level has settled, which the model does not show either.

Benches
-------

=============== ============= =================================================================================
bench           corners       what it does
=============== ============= =================================================================================
code_density    every corner  the fit, then 256 photons a code on each stage, delays uniform from 0 to 128 of
                              that stage's fitted LSB, STOP every 25 ns, 160-edge frames, seed 20261220. Prints
                              ``dnl_lsb``, the largest absolute DNL of both stages over all 128 codes
model           tt            the whole channel with the extracted core (``benches/agreement.spice``), with the
                              fit beside it, then the model on the channel's EVENT times. Prints
                              ``agreement_lsb``, the largest absolute difference of model and channel codes
                              over the seven delays of each stage
=============== ============= =================================================================================

The fitted LSB of a stage is the mean width of its inner codes 1 to 126 in the model, counting the change of
Voff with level. The delays of the code-density test are drawn one in each of 128 × 256 equal slices of the
range and then shuffled, so a code's count is within one or two of its share and the figure shows the model's
DNL rather than the spread of a random count. The photon's edge in its frame is drawn too, so hold times
spread as in operation. The test runs on two processes, each on its own half of the frames.

The agreement deck carries the linearity bench's seven delays, (6.5 + 18k) LSB for k = 0 to 6, on each stage in
the channel bench's 160-edge frames with KLU, stage 1 in the even frames. The photons sit at edges 20, 40, ...
120 of their frames and the longest delay at edge 1, so the holds run from 275 ns to 1 us. The run is split in
three decks that run side by side, with the delay pairs 0 and 1, 2 and 3, and 4 to 6, so the pair at edge 1
comes last in its deck. ``benches/agreement.spice`` is the first, and the bench makes the other two from it with
their own photon files and lengths (4.96, 4.96 and 6.96 us). The photon files are written by
``benches/stimulus.py``.

``make model`` runs the code-density bench at tt and leaves the fitted parameters in
``build/sim/model/spec/code_density/tt/model_parameters.txt``. ``make model-agreement`` runs the model bench.

Results
-------

The figures below are the model's, fitted on the extracted ramp core with the comparator, gate drivers and clock
buffer as schematics. Each code-density figure is from one run of
``signoff sim signoff/pestac.toml code_density --corner CORNER -j 1 --samples 0`` (out folders
``build/sim/cd3-tt``, ``build/sim/cd3-ss_cold`` and ``build/sim/cd3-ff_hot``), on the code of commit 269e513.

========================== ======== ======== ========
figure                     tt       ss_cold  ff_hot
========================== ======== ======== ========
dnl_lsb (limit 0.8)        0.184    0.156    0.215
DNL of code 0, stage 1     +0.184   +0.051   +0.004
DNL of code 1, stage 1     −0.176   −0.152   −0.215
DNL of code 127, stage 1   −0.180   −0.051   +0.012
fitted LSB, stage 1 (ps)   156.16   155.40   157.60
slope, stage 1 (uV/ps)     20.99    18.66    23.66
pedestal, stage 1 (mV)     −4.27    −3.46    −5.26
t_d, stage 1 (ps)          +30.2    +6.1     +25.2
Voff at code 8 (mV)        −0.21    −0.24    +0.29
Voff at code 60 (mV)       +0.80    +0.11    +1.82
Voff at code 112 (mV)      +1.81    +1.37    +2.72
droop, stage 1 (mV/us)     +0.024   +0.022   +0.052
decision delay (ns)        1.04     1.31     0.75
CPU-minutes                4.9      5.0      5.0
========================== ======== ======== ========

With the replica stop timing of the logic merged, a photon whose EVENT falls on a falling STOP no longer
pulses CHARGE in zero-delay RTL, so the model bench now takes a photon on the rise of the logic's photon
flip-flop. The same runs then read 0.1875, 0.1562 and 0.2148 LSB (``build/sim/cd4-tt`` and ``build/sim/cd4-x``),
because the photons on a STOP edge now count as code 0.

Code 1 is the narrowest inner code at every corner. At tt VREF climbs 2.68 mV from strobe 8 to strobe 9 against
3.31 mV a count in mid-ramp (fitted reference table), as the reference and its followers start. Stage 2 reads
within 0.02 of stage 1 everywhere.

Each CPU figure is user plus system time from ``/usr/bin/time`` around the ``signoff sim`` command, with the
machine's 8 cores shared with other runs (load about 7). Of the 4.9 minutes at tt, the fit took about 4 (two stage
runs of about 2 minutes each and a hold run of 6 s), the Verilator build 20 s, the 65,536 conversions in
Verilator about 6 s on each of the two processes, and the Icarus check 2 s. With the whole test in Icarus, the
bench took 8.6 CPU-minutes at tt (``build/sim/cd-tt``, commit 2b075df, load below 1),
of which the conversions were about 3 minutes on each process. Both parts of the tt run above were also run in
Icarus by hand, with the same program, parameter file and photons (``vvp -n`` on ``pestac_model.vvp`` in its run
folder, 2.7 CPU-minutes a part), and gave the same codes as Verilator for all 65,536 photons.

Agreement with the channel
--------------------------

The agreement figure is from one run of ``signoff sim signoff/pestac.toml model --corner tt -j 1 --samples 0``
(out folder ``build/sim/ag2-tt``) on the code of commit 269e513, 26.2 CPU-minutes and 23.7 minutes of wall
time. The delays are those measured at the channel's pins. agreement_lsb is 1 against the limit of 1, so the row
is met with no margin. That run had the channel in one deck of 14.96 us. With the three decks
(``build/sim/ag3-tt``, 27.5 CPU-minutes and 10.8 minutes of wall time) every channel and model code in the table
below came out the same.

=========== ======== ======== ======== ======== ======== ======== ========
delay (ns)  0.996    3.808    6.620    9.433    12.246   15.058   17.871
=========== ======== ======== ======== ======== ======== ======== ========
channel, 1  6        24       42       60       78       96       115
model, 1    6        24       42       60       78       96       114
channel, 2  6        24       42       60       78       97       114
model, 2    6        24       42       60       78       96       114
=========== ======== ======== ======== ======== ======== ======== ========

The model's own crossing, where V + Voff(V) meets the reference table, lies 0.34 to 0.49 LSB from the nearest
code edge at all 14 delays (worked out from the run's parameter file), so no model code here hangs on a small
error. Two conversions of the channel differ from it.

- Stage 2 at 15.06 ns reads 97 and the model 96. That conversion starts while stage 1 is charged for the next
  photon, which arrives at edge 1 of the same frame, so the charge spans the pair's unpark at edge 4. A copy of the
  agreement deck with only the photons of frames 10 to 12, moved to frames 0 to 2, read 97 again (``signoff sim``
  from a scratch configuration, not kept). With the last photon moved to edge 40 it read 96. A charge at the start of the other stage's conversion moves its code, and
  the model has no such coupling between the stages (schematic comparator on the extracted core, tt).
- Stage 1 at 17.87 ns reads 115 and the model 114. The same copy of the deck read 114 for it, with the photon at
  edge 1 or edge 40, so the channel's code there depends on frames further back. The model's crossing sits
  0.43 LSB into code 114, so the channel's lies at least 0.57 LSB above it in that run.

The run before the fit's rounds were laid out as above read 61 against the channel's 60 at 9.43 ns on both
stages (``build/sim/ag-tt``, 30.0 CPU-minutes, commit a09cded), with the same channel codes, so that fit met the
row with the same figure of 1 but four codes off instead of two.

Of the 26.2 CPU-minutes, the fit took about 3 and the Verilator build a third of a minute, so the channel run took
about 22.5 (load about 7). The channel wrote the same waveform file, byte for byte, in both runs. The earlier model
bench ran the linearity bench's 2 us frames over 29.15 us instead and took 50.4 CPU-minutes (commit 2242837,
earlier comparator).

Planted fault
-------------

``tests/faults/pair_reference_width.patch`` leaves the reference-side input device of each preamplifier pair at
40 um instead of 48 um. It is entered as the fault ``pair_reference_width`` with fails = "spec:dnl". The patch
was applied with ``patch -p1`` to a copy of the tree at commit 269e513 (with its build folder, without
build/sim), and ``signoff sim signoff/pestac.toml code_density --corner CORNER -j 1 --samples 0`` was run there.

=========================== ======== ======== ========
figure                      tt       ss_cold  ff_hot
=========================== ======== ======== ========
dnl_lsb, present design     0.184    0.156    0.215
dnl_lsb, with the fault     2.234    2.406    2.473
Voff at code 60 (mV)        +0.80    +0.11    +1.82
Voff at code 60, fault (mV) +8.49    +7.21    +10.68
=========================== ======== ======== ========

The pair's offset moves every code up by about two LSB, so codes 0 and 1 are never hit (DNL −1 on both
stages) and code 127 takes 3.2 to 3.5 codes' share (DNL +2.2 to +2.5). The fit reads the shift as Voff and
the bench runs to its end at every corner, so the fault fails the row and does not crash the bench.
