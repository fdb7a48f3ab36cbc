CI time
=======

CI runs ``make test``: the Python tests, the RTL testbench, and ``signoff run`` on each configuration in
signoff/, one after the other, with 8 jobs each. Nearly all of the time goes into the channel configuration's
transistor benches, and most of that into the channel bench's 30 fixed-seed mismatch samples at tt. The first
cut's CI took 408 CPU-minutes, 64 minutes on 8 cores.

The specification aims at 30 minutes. That aim is missed, and it stays missed while the spread rows need 30
samples of the whole channel: the 31 channel runs at tt alone were about 235 CPU-minutes in the first cut,
which keeps all 8 cores busy for 29 minutes before any other run starts. To stay under 60 minutes with the
extracted ramp core, the channel bench runs 160-edge frames with KLU. That is the one kept change that does not
leave every code exactly as it was (table below), and the reason is written there.

Bench settings
--------------

A change to a bench is kept only if the channel bench's four codes stay the same, at tt and in a mismatch
sample. Each variant was added to a copy of signoff/pestac.toml as a bench of its own and run on the schematic
with ``signoff sim signoff/pestac.toml VARIANT --corner tt -j 1 --out build/sim/ct-VARIANT``, the mismatch
samples with ``--samples 2``. Codes are listed as 2 ns and 18 ns of stage 1, then of stage 2, and the delay
column gives the largest change of a measured EVENT-to-STOP delay against the present bench in the same run
set.

================================== ============ =============== =============== ======== =========== ====
variant                            circuit      run             codes           delay    CPU-minutes kept
================================== ============ =============== =============== ======== =========== ====
present bench (2 us, SPARSE)       A            tt              12 115 12 115            15.9
160-edge frames, KLU, 21 nodes     A            tt              same            0.05 ps  9.3
present bench                      B            tt              8 110 8 111              15.5
21 saved nodes                     B            tt              same            none     15.6        no
KLU                                B            tt              8 110 **9** 111 0.006 ps 13.2        no
160-edge frames, SPARSE            B            tt              8 110 8 **110** 0.018 ps 8.7         no
150-edge frames, SPARSE            B            tt              8 110 8 **110** 0.29 ps  12.5        no
160-edge frames, KLU, 21 nodes     B            tt              8 110 8 **110** 0.014 ps 6.8         no
present bench                      B            samples 1, 2    9 110 9 110,             14.5 each
                                                                9 111 11 114
160-edge frames, KLU, 21 nodes     B            samples 1, 2    same            1.1 ps   9.1 each
present bench                      C            tt              13 115 13 117            17.3
160-edge frames, KLU, 21 nodes     C            tt              same            0.49 ps  10.9
present bench                      C            samples 1, 2    12 113 12 116,           13.3 each
                                                                13 115 12 117
160-edge frames, KLU, 21 nodes     C            samples 1, 2    same,           1.7 ps   9.4 each    yes
                                                                **12** 115 12
                                                                117
================================== ============ =============== =============== ======== =========== ====

Circuit A is the schematic of commit a555724. B is A with the later bias, charge-stage and cap-array edits and
the first comparator. C has the new comparator and the 62 fF reference trim. The circuits were being changed
while this was measured, which is why three were compared.

Saving only the 21 nodes that the measurement reads wrote the same waveform file, byte for byte, and bought no
time, so the channel bench keeps the four analog nodes that doc/plot_channel.py draws. KLU and shorter frames
each moved one code by one LSB somewhere: KLU on B at tt, the 160- and 150-edge frames on B at tt, and the
160-edge frames with KLU on C in sample 2, where stage 1 at 2 ns read 12 against 13. The shorter frame holds each charge about 1 us less and resets the stages for 137 ns instead of
1137 ns, and on B three of the four decisions at tt sat within 0.03 mV of the comparator's threshold at the
deciding strobe, so a decision that close to an edge follows any change in the step sequence. With the 2 us
frames CI would need about 72 minutes (below), over the 60-minute target, so the channel bench now runs the
160-edge frames with KLU after all, and the one code that moved (sample 2 on C, stage 1 at 2 ns, 12 against 13)
is a known difference of this bench from the 2 us one. The frame length is ``frame_period`` in the deck and
``FRAME_NS`` in benches/stimulus.py, and pestac/measure.py reads the banks 900 ns into the conversion frame,
which serves frames down to 150 edges.

In the linearity bench KLU left all 14 codes the same at tt on B (delays within 0.27 ps, 37.8 against 41.9
CPU-minutes), and in the power bench it moved the figure from 78.9989 to 79.0000 uW (9.6 against 11.6
CPU-minutes). Both benches keep KLU, their 2 us frames, and the linearity photon at edge 1 with its 2.86 us hold.
The noise command keeps the default solver, because KLU breaks .noise. Neither bench was compared again on C.

CPU time
--------

Each figure is user plus system time from ``/usr/bin/time`` around one ``signoff sim ... -j 1`` on the
schematic, with the bench as CI runs it, in the run set named. The 8 cores of this machine were shared with
other runs, and the same pair of benches measured 0.44 to 0.70 of each other over five pairings, so a single
figure carries about 20 % of noise. The 2 us channel bench on A took 15.9 CPU-minutes here against 7.6 in the
first cut's CI, so this machine ran about 2.1 times slower than CI did.

========================== ========= ==== =========== ========== ======================================================
bench                      corner    runs CPU-minutes total here command
                                          each
========================== ========= ==== =========== ========== ======================================================
channel                    tt        3    10.9        33         ``signoff sim signoff/pestac.toml channel_f160 --corner tt``, C
channel, mismatch          tt        30   9.4         282        ``... channel_f160 --corner tt --samples 2``, C
channel                    ss_cold   1    7.4         7.4        ``... channel_f160 --corner ss_cold``, C
channel                    ff_hot    1    4.0         4.0        ``... channel_f160 --corner ff_hot``, C
linearity                  tt        1    37.8        38         ``... linearity_klu --corner tt``, B
linearity                  ss_cold   1    41.2        41         ``... linearity_klu --corner ss_cold``, B
linearity                  ff_hot    1    43.3        43         ``... linearity_klu --corner ff_hot``, B
power                      tt        1    9.6         10         ``... power_klu --corner tt``, B
noise                      3 corners 3    0.15        0.5        ``... noise --corner tt`` (and each corner), B
crossings configuration    4         11   under 2     6.5        ``signoff run signoff/crossings.toml -j 3``, C
extracted ramp core        tt        1    factor 1.17            ``... channel_base --corner tt``, against ``--schematic``, C
========================== ========= ==== =========== ========== ======================================================

channel_f160 is the 160-edge bench with KLU and the 21 nodes that the measurement reads. The bench in the tree
also saves the four analog nodes, which changes nothing else. The three plain channel runs at tt are the row's
own and the two planted faults: signoff reruns a fault's row at that row's corners, and function_typ is judged
at tt alone. Together the table comes to about 465 CPU-minutes here, about 220 at CI's speed, on the schematic.

The extracted ramp core made the 2 us channel bench 1.17 times slower than its schematic (20.2 against 17.3
CPU-minutes, one pairing on C), and it moved the codes at tt from 13 115 13 117 to 12 111 12 113, a code error
of 4.07 LSB. The ramp core's own configuration (DRC, LVS, extraction, its ramp bench and its planted layout
fault) was not timed here.

Expected wall time
------------------

Of the first cut's 408 CPU-minutes, about 265 were channel runs (35 of them) and about 90 the three linearity
runs. The 160-edge channel bench with KLU took 0.61 of the 2 us bench's time over the five pairings, and KLU
takes 10 % off linearity. With the crossings configuration adding about 3, CI needs about 300 CPU-minutes on
the schematic, 47 minutes on 8 cores at the first cut's packing (6.4 CPU-minutes each minute), and about 341
with the extracted core's factor on the channel, linearity and power runs, 53 minutes, before the ramp core's
own configuration. That meets the 60-minute target. With the 2 us channel bench it would have been about 461
CPU-minutes, 72 minutes.

The estimate starts from the first cut's measured 408 CPU-minutes rather than from the table scaled by 2.1
(about 220), because those 408 include what the table leaves out: the faults' copies and builds, signoff's own
work and the tests. Even so, 341 CPU-minutes need at least 43 minutes on 8 cores however well they are packed,
and the 30 mismatch samples alone are about 160 of them, so the specification's 30-minute aim stays out of
reach.

With the extracted core and the follower comparator
---------------------------------------------------

The estimates above were measured on the schematic and, for the present bench, on a comparator that was still
being finished. In a CI run of the finished design (``.ci/run`` in a fresh clone, 8 jobs), each channel run on
the extracted core took about 12 minutes of wall and CPU time, the three nominal corners from 03:13 to 03:26
and the mismatch samples at the same pace, and the three linearity runs had used 19 CPU-minutes each after 22
minutes. At 2.4 CPU-minutes for each simulated microsecond, the 33 channel runs need about 400 CPU-minutes,
the three linearity runs about 210, the two fault reruns of function_typ about 24, and power, noise, the
crossings and the ramp core's configuration about 50, so CI needs about 690 CPU-minutes, about 90 to 100
minutes on 8 cores. That misses the 60-minute target as well as the 30-minute aim. The linearity bench's time
limit is 100 minutes for that reason. The follower comparator roughly doubled the channel bench's time against
the first cut's comparator, and that run was not finished when this was written, so its total is an
estimate from the runs that had ended.


Where the time goes, and what was tried
---------------------------------------

We ran the first 1.2 us of the channel bench at tt with ``rusage all`` after the transient (extracted core,
``signoff sim`` with a scratch copy of the deck, one job, on a machine shared with two other workers). It took
20,670 time points, 3,881 of them rejected, and 71,494 Newton iterations, and 124 of its 170 s went into
loading the matrix, that is into evaluating the 238 transistors (85 in the extracted core with its dummies,
74 in the comparator, 60 in the six gate drivers, 10 in the clock buffer and 9 in the bench's SPAD front end).
Over a whole CI run of the channel bench at tt, 80 % of the 69,864 written points lie in the 1.5 ns after a
CLK edge, in every part of the frame. The edges of the clock buffer, the latch and the logic's bridges set the
step, so the cost grows with simulated time and the number of transistors, not with the frame's content.

Three changes were tried for speed, and none of them was kept:

========================================= ============== ========================================================
change                                    CPU time       effect on the result
========================================= ============== ========================================================
reltol 3e-3 (first cut, design notes)     0.75           the two identical stages read 11 and 13 at 2 ns, and
                                                         their pin delays differed by 5 ps
``set xtrtol=7`` (keeps trtol at 7 with   0.64 on        held voltages moved by -1.33 to +0.51 mV (0.4 LSB)
the logic's bridges in)                   1.2 us         and the measured EVENT-to-STOP delays by 17 to 20 ps;
                                                         the codes at tt read 12 113 12 113 against 12 113 12
                                                         114
CLK and STOP from smooth sources          1.21           slower: 14,245 accepted and 6,042 rejected points
(tanh of a sine, the same 100 ps edges                   against 16,778 and 3,881, and 90,062 iterations
and crossing times), no breakpoints
========================================= ============== ========================================================

The xtrtol figures come from ``signoff sim`` of the whole channel bench with ``set xtrtol=7`` at tt, ss_cold
and ff_hot (6.5 to 6.6 CPU-minutes each on the shared machine), compared with the channel runs of the CI run of
commit f5c2b08 point by point: the held level just before the reference crosses it, and the crossing time in
clock periods. The change in the held level is larger than the comparator's whole 0.75 mV share, so trtol 7 is
not accurate enough for this circuit, whatever it does to the codes.

So the channel bench stays at about 12 CPU-minutes a run, and one linearity run at about 70. With 35 channel
runs, three linearity runs and the rest, CI needs about 690 CPU-minutes, and its last landing run took 91
minutes (5,431 s). The 60-minute target is missed, and the longest single run, linearity at one corner, is
already longer than that target. The item stays open in signoff/pending with this figure.

The flow bench, which takes the control logic through the OpenROAD flow on two threads, was timed apart from
these: ``signoff sim signoff/pestac.toml flow --corner tt -j 1`` took 4.4 to 4.6 minutes of wall time and
5.9 to 6.2 CPU-minutes in two runs, so it adds about 6 CPU-minutes to CI. Its time limit is 20 minutes.

A run of ``.ci/run`` in a fresh clone of commit 0b6b498, with the flow bench in and the extracted core, took
79 minutes (07:59:51 to 09:18:46 on the machine's clock, 4,735 s), while one other worker ran a model bench on
two cores beside it. The channel configuration's rows took 3,775 s of that and its two planted faults 551 s.

Model, logic and gate-level benches
-----------------------------------

The model and the routed logic's benches add these runs to the channel configuration. Figures are user plus
system time around one ``signoff sim ... -j 1`` on the machine's shared cores (load about 7).

=============== ========= ==== =========== ============================================================
bench           corner    runs CPU-minutes command
                               each
=============== ========= ==== =========== ============================================================
code_density    3 corners 3    4.9 to 5.0  ``signoff sim signoff/pestac.toml code_density --corner CORNER``
model           tt        1    27.5        ``... model --corner tt`` (three channel parts and the fit)
logic           none      1    0.1         ``... logic``
gate_level      none      1    about 7     ``... gate_level`` (its own flow, then three corners)
=============== ========= ==== =========== ============================================================

signoff starts the runs of a configuration in the order of its rows, and the model rows come after the 30
mismatch samples, so the model bench starts when most of the work is done and its length adds straight to
the wall time. Its channel run was first one deck of 14.96 us (22.5 CPU-minutes of its 26.2, 23.7 minutes of
wall time). It is now three decks side by side, one for each group of delay pairs, each with its own start-up
and conversion frame: 16.88 us in all, 27.5 CPU-minutes and 10.8 minutes of wall time for the whole bench
(``signoff sim signoff/pestac.toml model --corner tt -j 1 --samples 0 --out build/sim/ag3-tt``). The codes
and the agreement are the same as with one deck (1 LSB, stage 1 at 17.87 ns and stage 2 at 15.06 ns one code
apart). The code-density test runs the model in Verilator, with its first photons checked in Icarus, which took
it from 8.6 to about 5 CPU-minutes a corner (doc/model.rst). The planted dnl fault runs code_density again at
the three corners, and no fault reruns the model bench.

The crossings and ramp core configurations take about 7 minutes with 8 jobs and leave most cores idle while
the channel configuration's faults run. ``make signoff`` therefore runs them on one job each beside the
channel configuration and prints their logs after it.

A run of ``.ci/run`` in a fresh clone of commit b914142, with the model, logic and gate-level benches, took
77 minutes (13:37:19 to 14:54:44 on the machine's clock, 4,645 s) with no other work on the machine. The
channel configuration's rows took 4,139 s and its four planted faults 489 s, and the crossings and ramp core
configurations ran beside it (1,340 s and about 620 s on one job each). That is over the 75-minute target
for a CI with the model and flow as well as the 30-minute aim. The run ended in a failure of the
code-density bench (design notes, section Conversion logic), which was mended afterwards and checked with
the bench alone, so the time of a passing run was not measured. The three changes recorded above (the
side configurations, the model bench in three decks, the code-density test in Verilator) are kept. What is
left is the channel bench's 33 runs of about 11 to 16 minutes each on a full machine, against about 7 when
the machine is half idle.

Bottom codes
------------

The bottom_codes bench searches the delays at which each stage's code leaves 0, 1 and 2 on the whole channel
with the extracted core, at every corner. Its runs are four frames long, so that both conversions start 2 us
or more into the run, up to six side by side in a step, and a search takes four to six steps. The three corners
took 247 CPU-minutes and 39 minutes of wall time (``time signoff sim signoff/pestac.toml bottom_codes --corner
tt,ss_cold,ff_hot --samples 0``), with about as much other work on the machine, against 17 CPU-minutes at tt
for the earlier three-frame search. No corner was timed alone.

A run of ``.ci/run`` in a fresh clone of commit e705f8a, with the bottom_codes bench in, took 38 minutes
(2,320 s, 268 CPU-minutes of user time) with no other work on the machine. The channel configuration's rows
took 1,940 s and its four planted faults 372 s, with the crossings (430 s) and ramp core configurations beside
it. A run of commit 5afdb89 just before took 38 minutes as well, and one of commit 637d7fb after it 40 minutes
(2,402 s) with the same figures. Each channel run at tt took 2.4 minutes alone
on the machine that day (``signoff sim signoff/pestac.toml channel --corner tt``), against about 12 minutes a
run in the CI runs above. The change adds work rather than removes it, so the shorter time comes from the
machine, which was not looked into further. The specification's 30-minute aim is still missed.

A run of ``.ci/run`` in a fresh clone of commit 111c768, with the settled four-frame search, took 102 minutes
(6,093 s) with no other work on the machine. The channel configuration's rows took 5,437 s and its four
planted faults 643 s, with the crossings (704 s) and ramp core configurations beside it. Going by the times of
the run folders' files, the 33 channel runs and the three linearity runs ended at 02:22 and 02:09, 42 and 29
minutes after the rows started. signoff started bottom_codes after the channel runs, at 02:22, and it ended at
03:10: its three corners ran up to six decks each beside the model, code-density and terminal-voltage benches,
a load of 20 to 23 on the 8 cores, and for its last 16 minutes it ran alone. The search is now the longest
bench and the last to end. The benches' spans in that run, from the first to the last write in each run
folder (the rows started at 01:40):

================== ============== ===============================================
bench              span           runs
================== ============== ===============================================
noise              01:40          three corners, under a minute
linearity          01:40 to 02:09 three corners
channel            01:40 to 02:22 three corners and 30 mismatch samples at tt
power              02:14 to 02:21 tt
code_density       02:15 to 02:44 three corners, each with its fit
flow, gate_level   02:21 to 02:33 the routed logic and its three corners
model              02:21 to 02:49 tt, three channel decks and the fit
terminal_voltages  02:28 to 02:54 three corners
bottom_codes       02:22 to 03:10 three corners, four or five steps each
================== ============== ===============================================

The CPU-minutes of each bench in this run were not measured: signoff's report gives seconds only for each
check as a whole, the channel run's ngspice log at tt holds no CPU time, the other logs were not searched for
it, and no bench was wrapped in a timer. A second run, of commit 4720d81, which changed only documents, took
99 minutes (5,937 s) and gave the same values in every row.
