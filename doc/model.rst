Real-number model
=================

The model stands in for the analog part of the channel in records too long for transistors, such as the
code-density test. It is ``model/pestac_model.sv``, run in Icarus with the unchanged conversion control and the
bench Gray counter of ``bench_rtl/pestac_bench.sv``, and it has the transistor channel's ports towards the logic.
Its parameters are fitted at each corner from block runs that the same bench makes first, so a change to a
block reaches the model without anyone copying a number.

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
stage 1, stage 2    the stage is charged for 1.25, 9.5 and 17.5 ns, held 200 ns and converted. The
                    pedestal, the held level just before the pair unparks, the threshold of each
                    conversion and its decision delay, and the reference of the last conversion, which
                    runs to edge 137
hold                both stages charged for 17.5 ns and held 3 us with the pairs parked: the droop,
                    fitted from 1 us on
=================== ==================================================================================

S and t_d come from a least-squares line through the three held levels, taken back to the end of the charge.
The threshold lies between the strobe that decided high and the one before it, where the preamplifier output
crosses zero, and Voff is the table's VREF there less the model's V at that time. Where the latch disagrees
with the preamplifier, the threshold is put on the strobe that the latch chose and the fit prints a note.

The held node goes on rising for about 100 ns after CHARGE falls (4 mV at code 8 and 28 mV at code 112 at tt,
schematic comparator on the extracted core) while the comparator's follower catches up. The fit therefore reads
each level after 200 ns, so the model holds the settled level. A photon within about 100 ns of the end of a
frame is converted before its level has settled, which the model does not show.

Benches
-------

=============== ============= =================================================================================
bench           corners       what it does
=============== ============= =================================================================================
code_density    every corner  the fit, then 256 photons a code on each stage, delays uniform from 0 to 128 of
                              that stage's fitted LSB, STOP every 25 ns, 160-edge frames, seed 20261220. Prints
                              ``dnl_lsb``, the largest absolute DNL of both stages over all 128 codes
model           tt            the linearity bench's run of the whole channel with the extracted core, with the
                              fit beside it, then the model on the channel's EVENT times. Prints
                              ``agreement_lsb``, the largest absolute difference of model and channel codes
                              over the seven delays of each stage
=============== ============= =================================================================================

The fitted LSB of a stage is the mean width of its inner codes 1 to 126 in the model, counting the change of
Voff with level. The delays of the code-density test are drawn one in each of 128 × 256 equal slices of the
range and then shuffled, so a code's count is within one or two of its share and the figure shows the model's
DNL rather than the spread of a random count. The photon's edge in its frame is drawn too, so hold times
spread as in operation. The test runs on two Icarus processes, each on its own half of the frames.

``make model`` runs the code-density bench at tt and leaves the fitted parameters in
``build/sim/model/spec/code_density/tt/model_parameters.txt``. ``make model-agreement`` runs the model bench.

Results
-------

The figures below are the model's, fitted on the extracted ramp core with the comparator, gate drivers and clock
buffer as schematics. Each code-density figure is from one run of
``signoff sim signoff/pestac.toml code_density --corner CORNER -j 1`` (out folders ``build/sim/h4-cd``,
``build/sim/h4-cd-ss_cold`` and ``build/sim/h4-cd-ff_hot``), on the code of commit 172ed26.

========================== ======== ======== ========
figure                     tt       ss_cold  ff_hot
========================== ======== ======== ========
dnl_lsb (limit 0.8)        0.145    0.086    0.117
DNL of code 0, stage 1     +0.145   +0.012   +0.023
DNL of code 127, stage 1   −0.137   −0.008   −0.020
largest inner DNL          0.102    0.086    0.117
fitted LSB, stage 1 (ps)   157.71   156.82   159.28
slope, stage 1 (uV/ps)     21.00    18.68    23.63
pedestal, stage 1 (mV)     −4.60    −3.67    −5.75
t_d, stage 1 (ps)          −4.1     −21.7    −18.6
Voff at code 8 (mV)        −0.63    −0.54    −0.58
Voff at code 60 (mV)       +1.16    +0.58    +2.13
Voff at code 112 (mV)      +1.51    +1.14    +2.48
droop, stage 1 (mV/us)     +0.016   +0.017   +0.029
decision delay (ns)        2.01     2.63     1.80
CPU-minutes                11.0     10.1     11.6
========================== ======== ======== ========

The largest inner DNL is code 1 at every corner (−0.10 at tt): VREF climbs 3.0 mV from strobe 8 to strobe 9
against 3.3 mV a count later in the ramp, as the reference and its followers start. Stage 2 reads within 0.02
of stage 1 everywhere. About 4.5 minutes of each run is the fit and the rest the 65,536 conversions in Icarus.

The agreement figure is from one run of ``signoff sim signoff/pestac.toml model --corner tt -j 1`` (out folder
``build/sim/h4-model2``) on the code of commit 2242837, 50.4 CPU-minutes and 48 minutes of wall time. The
channel is the linearity bench's run with the extracted core, and the delays are those measured at its pins.
agreement_lsb is 1 against the limit of 1, so the row is met with no margin.

=========== ======== ======== ======== ======== ======== ======== ========
delay (ns)  0.996    3.808    6.621    9.433    12.246   15.058   17.871
=========== ======== ======== ======== ======== ======== ======== ========
channel, 1  6        24       42       59       77       95       113
model, 1    6        24       42       60       77       95       113
channel, 2  6        24       42       59       77       95       112
model, 2    6        24       42       60       77       95       113
=========== ======== ======== ======== ======== ======== ======== ========

Where they differ, the model reads one code higher. The fit reads each level after a hold of 200 ns, while the
linearity bench holds its photons for 0.65 to 2 us before their conversion frames, and the held node creeps down
by about 0.2 mV over the first microsecond after that (tt, code 112). Fitting the levels after a longer hold is
the first thing to try if the margin is needed.
