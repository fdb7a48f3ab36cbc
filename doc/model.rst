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
stage 1, stage 2    the stage is charged for 0.02, 0.06, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 1.25, 9.5 and 17.5 ns,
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
line. A CHARGE pulse under about 0.1 ns reaches the switch as a runt and holds nothing, so the short charges
lie close together there. The shortest, 0.02 ns, stands for a photon at the falling STOP. Where strobes
decide low at every short charge, the last of them gets its threshold there, and the earlier ones give no
point, since the table holds one Voff a level and an earlier strobe, with VREF lower, decides no sooner. The
first strobes' Voff points are where the model gets the width of code 0 and of the codes just above it.
Where the latch disagrees with the preamplifier, the threshold is put on the strobe that the latch chose and
the fit prints a note. At tt this happens for stage 2 at 9.5 ns, where the preamplifier output is within a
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

While the other stage converts, the observing stage's floating held node follows VREF through the comparator's
pairs and its own follower. In a channel run at tt with the held node saved (extracted core, a scratch copy of
the bottom_codes deck, not kept) it rose 1.8 mV while the other stage's ramp climbed to 425 mV, fell by 22 mV
when the reference was reset, and came back over about 60 ns to 1.25 mV below where it had been. The fit's
one-stage runs have no such history, so for a photon taken during or just after the other stage's conversion
the model holds up to about 1 mV less or more than the channel does. That is most of the difference in code
0's width at tt below.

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
buffer as schematics, from ``signoff sim signoff/pestac.toml code_density --corner tt,ss_cold,ff_hot --samples
0`` on the present circuit, with half the comparator's earlier centring unit. The fit's six Voff points are
those of strobes 0, 1 and 2 and of codes 8, 60 and 112.

============================= ================= ================= =================
figure                        tt                ss_cold           ff_hot
============================= ================= ================= =================
dnl_lsb (limit 0.8)           0.363             0.402             0.434
DNL of code 0, stage 1 / 2    +0.363 / +0.344   +0.402 / +0.398   +0.434 / +0.434
DNL of code 127, stage 1      −0.359            −0.395            −0.418
largest inner DNL, stage 1    0.223             0.391             0.273
fitted LSB, stage 1 (ps)      155.53            154.35            156.79
slope, stage 1 (uV/ps)        20.99             18.66             23.64
pedestal, stage 1 (mV)        −4.39             −3.56             −5.39
t_d, stage 1 (ps)             +23.6             +1.6              +16.1
end of code 0, stage 1 (ns)   0.213             0.217             0.226
Voff at strobes 0, 1, 2 (mV)  0.48, 1.21, 1.98  −0.09, 1.19, 2.20  0.15, 1.20, 2.09
Voff at codes 8, 60, 112 (mV) 3.41, 4.28, 5.58  3.26, 3.68, 5.03  3.93, 5.16, 6.69
droop, stage 1 (mV/us)        +0.026            +0.023            +0.054
decision delay (ns)           1.17              1.89              0.87
============================= ================= ================= =================

Voff is about 4 mV in the middle of the range because the comparator's centring unit makes it decide late on
purpose (``spice/comparator.spice``), and it is 2 to 3 mV lower at the first strobes because a short charge
holds less than the stage's line and Voff takes that in. Code 0 is the widest code and code 127 the narrowest at
every corner, since the late decision moves the whole transfer about a third of an LSB earlier. Stage 2 reads
within 0.02 of stage 1 everywhere.

The model's code 0 against the transistor channel's, in LSB, is below. The transistor figures are the
bottom_codes bench's brackets (``signoff sim signoff/pestac.toml bottom_codes --corner tt,ss_cold,ff_hot
--samples 0``, extracted core), each a range of 0.02 ns.

=============== ================ ===============================
corner          model, stage 1/2 transistors, stage 1 / stage 2
=============== ================ ===============================
tt              1.36 / 1.34      1.35 to 1.47 / 1.23 to 1.35
ss_cold         1.40 / 1.40      1.19 to 1.32 / 1.08 to 1.19
ff_hot          1.43 / 1.43      1.28 to 1.40 / 1.16 to 1.28
=============== ================ ===============================

At tt the model's code 0 lies within the transistors' ranges. At ss_cold and ff_hot it is up to 0.3 LSB wider,
and on transistors stage 2's code 0 ends about 0.02 ns before stage 1's at every corner, which the fit's
one-stage runs do not show. The fit reads short charges down to 0.02 ns, which hold nothing, so a channel
whose code 0 is missing shows it in the model too: the last strobe that decides low at every short charge
gets its threshold at the shortest one. Before that rule, with the comparator's whole centring unit, the model
gave code 0 a DNL of −0.26 at tt while stage 2 of the settled channel had no code 0.

Agreement with the channel
--------------------------

The agreement figure is from the run of ``.ci/run`` in a fresh clone of commit 111c768, with the half
centring unit. The delays are those measured at the channel's pins. agreement_lsb is 1 against the limit of 1,
so the row is met with no margin.

=========== ======== ======== ======== ======== ======== ======== ========
delay (ns)  0.996    3.808    6.621    9.433    12.246   15.058   17.871
=========== ======== ======== ======== ======== ======== ======== ========
channel, 1  6        24       42       60       78       96       115
model, 1    6        24       42       60       78       96       114
channel, 2  7        24       42       60       78       97       114
model, 2    6        24       42       60       78       96       114
=========== ======== ======== ======== ======== ======== ======== ========

The delay row gives stage 1's delays; stage 2's at 15.06 ns is 15.057 ns. Three conversions differ by one
code, each with the channel one code higher. Stage 2 at 15.06 ns starts its conversion while stage 1 is charged
for the next photon at edge 1 of the same frame, so the charge spans the pair's unpark at edge 4 (design
review case 31). The other two, stage 2 at 1.00 ns and stage 1 at 17.87 ns, were not looked into.

The model bench runs the channel as three decks side by side, one for each group of delay pairs, with the fit
beside them. In earlier runs that took 27.5 CPU-minutes and 10.8 minutes of wall time on a shared machine
(``build/sim/ag3-tt``), against 26.2 CPU-minutes and 23.7 minutes with the channel in one deck of 14.96 us.

Planted fault
-------------

``tests/faults/pair_reference_width.patch`` leaves the reference-side input device of each preamplifier pair at
40 um instead of 48 um. It is entered as the fault ``pair_reference_width`` with fails = "spec:dnl". The CI run
of commit 111c768 caught it at all three corners. The patch was also applied to a copy of the tree, and
``signoff sim signoff/pestac.toml code_density --corner tt`` there gave the same dnl_lsb at tt as CI.

================================== ======== ======== ========
figure                             tt       ss_cold  ff_hot
================================== ======== ======== ========
dnl_lsb, present design            0.363    0.402    0.434
dnl_lsb, with the fault            1.930    1.945    1.914
strobe 0's threshold, stage 1 (ns) 0.213    0.217    0.226
================================== ======== ======== ========

The pair's offset moves every code up by about two LSB. Strobes 0 and 1 then decide low at every short charge,
the fit puts strobe 1 at the shortest charge and prints a note for strobe 0, codes 0 and 1 are never hit
(DNL −1), and code 127 takes about three codes' share (DNL +1.9). The bench runs to its end at every
corner, so the fault fails the row and does not crash the bench. In the first CI run with the short charges
(commit 5afdb89) the fit stopped at that point instead, and in the CI run of commit 4c9312c the model stopped
because both strobes stood at the shortest charge, two offsets at one level; each time the row had no value
and the fault was not caught (design notes).
