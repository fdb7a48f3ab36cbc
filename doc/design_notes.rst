Design notes
============

Each failure met while designing, with its cause and fix. Figures are schematic simulations, named by the
bench that showed them.

Ramp core
---------

Switch leakage onto Cs
   With Mp1 at L = 0.15 um and its gate at VDDA, 13 nA leaked from node X into the held node at ff_hot
   (stage_ramp), far over the 80 pA that the droop budget allows. Mp1, Mp2 and Mp3 are now L = 0.25 um, which
   leaks about 6 pA.

Node X higher than planned
   The planned X voltages hold only with each switch's body at its source. With the bodies on VDDA, X sits
   about 0.15 V higher (1.15 V at ss_cold), which the cascode cannot spare. The source's Vsd is now set by a
   res_high_po drop and a diode in the VBC branch (0.37 V), which leaves the cascode 0.17 V against a
   saturation voltage of 0.06 V at ss_cold (bias_op).

Stage-to-reference slope ratio 10 % short
   About 40 fF of switch junctions, Mp3, the reset switch, the comparator input and wire sits on each 250 fF
   Cs, and only about as much on the 1 pF reference node, so the ratio came out 10 % low (stage_ramp). A
   119 fF MIM unit on CREF now carries four times the stage's load, and the gain error is -1.6 % to +1.9 %
   over the corners (ramp_core, comparator input modelled by one device of its size).

Gain moved with the corner
   In the first whole channel the full-scale range ran from 19.65 ns at ss_cold to 21.04 ns at ff_hot. The
   core alone, with ammeters between each stage and its capacitors, holds its ratio within 0.7 % over the
   three corners (40.94, 40.83 and 40.66 at ss_cold, tt and ff_hot), so the move came from the comparator's
   loads: its PMOS input pair loaded each node through a gate whose state followed the held level and the
   corner, and VREF carried the same single device as each 250 fF node. The new comparator puts one
   follower on each held node and four on VREF, so its load scales with the capacitors as 1 to 4, and the
   trim now covers only the switch, reset and wiring capacitance. On the extracted core with the
   comparator as its load (core_ramps) the range is 20.13, 20.26 and 20.42 ns with the old 46 fF trim, and
   19.98 ns at typical with the 62 fF trim now drawn.

Input strap shorter than the rules allow
   The IREF strap of the bias was res_high_po at L = 0.5 um, which Magic's full rules refuse (the kit's
   own generator fails the same rule). It is 0.52 um now, drawn and simulated alike.

Zero-current state in the bias
   A VBN branch cascoded by VBC, with the VBC branch sunk from VBN, can rest with no current. The VBC branch
   sink is fed from a separate branch without a cascode.

VBN copy 5 % high
   An uncascoded VBN copy ran at 1.1 V of Vds against 0.37 V in its input branch. It is cascoded now, and
   copies within 0.3 % (bias_op).

Held nodes floating at the start of a bench
   The operating point was taken with RESET low, and the reference (1 pF through the same reset switch, about
   8 ns time constant) had not settled within 50 ns. Benches start in reset, and the reference gets at least
   50 ns of reset to settle under 1 mV.

Conversion logic
----------------

d_cosim output delay
   d_cosim's outputs default to a 1 ns delay, which shifted every control edge by 1 ns. The model sets
   ``delay=1p``.

d_cosim bit order
   The first node of a bracketed d_cosim list lands on the top bit of the module's vector. The lists in
   ``benches/logic_cosim.spice`` run from the top bit down.

CHARGE race in zero-delay RTL
   A CHARGE flip-flop clocked by the delayed EVENT with the photon mark as data sees the old mark when the
   delay is zero. It now samples the delayed ``armed`` and holds, and the mark feeds only the STOP flip-flop.

``event`` is a keyword
   SystemVerilog reserves ``event``, so the port is the escaped identifier ``\event``.

Early FRAME left the new observer unreset
   A FRAME before edge 138 made the converting stage the observer with its start and finish flip-flops still
   set, so its new photon was lost and its old voltage was converted with HIT high (logic bench, nine failed
   checks). A new observer that got less than 16 edges of reset now stays in reset to edge 16 and opens its
   window there (doc/logic.rst).

Logic flow
----------

Delay line stage mapped to nothing
   The RTL stage is a wire in a kept module, so Yosys gave each stage whatever buffer its pass-through
   insertion picked (buf_4), and one more where each line's first tap met its input. The flow now swaps every
   stage for one sky130_fd_sc_hd__buf_2 before synthesis (flow/delay_cell.tcl) and drops the keep on the
   taps. Slang names each copy of the stage after its instance, so the swap goes by cell type.

Kept cells left unpowered
   OpenROAD's global_connect skips instances marked dont_touch, so the kept buffers and flip-flops got no
   supply connections when the power grid was built. The mark is lifted for that step and set again after
   it (flow/unkeep.tcl, flow/keep.tcl).

Stop aperture and CHARGE width out of budget after routing
   The first gate-level runs of the routed logic put the centre of the stop flip-flop's aperture 173 ps after
   the falling STOP at the slow corner and 50 ps at the fast one, and CHARGE width minus delay at +78 ps at
   slow, against 20 ps each. The stop flip-flop sampled an undelayed mark on a delayed STOP, so the two paths
   shared no cells. A photon flip-flop and a replica of it that rises at every falling STOP now come out of
   identical flip-flops behind matched lines, the stop flip-flop samples on the replica's edge, and a kept
   CHARGE gate matches the two edges. The cells were sized with OpenSTA on the routed design
   (doc/gate_level.rst). A later change of the replica's load buffer alone moved the width error at slow by
   40 ps after the flow placed the logic again, so the margins move with placement and the gate_level bench
   runs its own flow in every CI run.

FRAME later in the benches than the constraints allow
   The channel benches and the model's benches change FRAME 3.125 ns after a rising CLK, while
   flow/constraint.sdc allows clocked inputs 2 ns. Zero-delay RTL in d_cosim does not mind, but the routed
   logic at the slow corner took such a FRAME at the edge counter and not at the stage resets. The gate-level
   bench drives FRAME 1 ns after CLK, and the datasheet states the 2 ns. Constraining FRAME to 3.2 ns missed
   setup by 0.096 ns on the edge counter's decode, so the constraint stays.

CHARGE_REF's delay after CLK offsets the codes
   The gate-level run at the slow corner reads 127 for photons 0.2 ns after a falling STOP (19.8 ns) against
   126. The routed CHARGE_REF rises 1.78 ns after CLK at the slow corner, 0.98 ns at typical and 0.65 ns at
   fast (OpenSTA on the routed design: clock tree, dfrtp_1 and output buffer). The reference ramp, forty
   times slower than a stage, then starts that much late, which is 45 ps of stage time or 0.28 LSB at slow.
   The transistor benches run the logic in d_cosim with no delay, so they do not show it. One attempt: a
   1.35 ns output constraint on CHARGE_REF brought its rise to 1.56 ns at slow, but the flow placed the logic
   again, CHARGE width minus delay at slow moved from +12.4 to +22.4 ps (missed), and the codes still missed
   (0.1 ns read 1, 19.8 ns read 127), so the constraint was taken back. The ramp must start on a path that
   the comparator's strobes share, for example CHARGE_REF retimed by the clock buffer that makes the
   strobes. That changes the analog blocks and is open.

Router left spacing errors at pins beside the power rails
   With pins on all four edges the detailed router put the output pins of the left and right edges on met3
   beside the via stacks of the power rails, and left two or three spacing errors there. With two threads
   it cleared them in one run and not in the next, and one thread did not clear them in 16 stubborn-tile
   iterations. All pins now go on the top and bottom edges on met2 (PLACE_PINS_ARGS in flow/config.mk), and
   two runs on two threads routed clean in three iterations with identical netlists (0 violations, setup
   slack 0.577 ns, hold 0.128 ns). The new placement moved CHARGE width minus delay at the slow corner to
   +9.9 to +23.4 ps over the 14 photons, over the 20 ps share, which is open.

Code-density bench lost a photon on a STOP edge
   In the CI run of b914142 the code_density bench failed at every corner with one of 32,768 photons not
   converted in each half of the test. Both were photons whose EVENT fell within 0.5 ps of a falling STOP.
   With the replica stop timing, such an EVENT sets the start and stop flip-flops in the same time step of
   zero-delay RTL, so CHARGE never pulses, and the model bench, which took a photon on the rising CHARGE,
   never read its bank. The logic itself converts it as it should (code 0 with HIT). The bench now takes a
   photon on the rise of the logic's photon flip-flop. code_density at tt then read 0.1875 LSB
   (``build/sim/cd4-tt``, 4.5 CPU-minutes), against 0.1836 before the replica timing, and the model bench
   gave the same 14 codes and an agreement of 1 LSB (``build/sim/ag4-tt``).

Planted dnl fault not caught after the fit got its short charges
   In the CI run of 5afdb89 the pair_reference_width fault, which moves every code up by two to three LSB,
   left no short charge deciding high at the first strobes. The fit then stopped with an error that no
   strobe's preamplifier output changed sign over the short levels, the dnl row had no value at any corner,
   and signoff did not count the fault as caught. A strobe whose readings all have one sign now gives the fit
   no point and a printed note, and only readings that rise with the charge fail. With the fault the
   code-density test now reads 3.57 to 3.91 LSB, and CI caught it.

Planted dnl fault not caught once short charges reached 0.02 ns
   In the CI run of 4c9312c the pair_reference_width fault again left the dnl row with no value at every
   corner. With the fault, strobes 0 and 1 both decide low at every short charge, and each was put at the
   shortest one, 0.02 ns. The table then held two Voff at one held level, and the model stopped because its
   offset levels must rise. Only the last strobe that decides low at every short charge now gives a point
   there; the earlier ones, with VREF lower, decide no sooner in the model, and the fit prints a note for each.
   With the fault, ``signoff sim signoff/pestac.toml code_density --corner tt`` (a copy of the tree with the
   fault's patch applied) reads dnl 1.93 LSB, with codes 0 and 1 missing on both stages. Without the fault,
   strobe 0 crosses at 0.21 to 0.23 ns in the code_density runs at tt, ss_cold and ff_hot, so no strobe lies
   below the short charges and the fit is unchanged.

Comparator and drivers
----------------------

Comparator schematic not self-contained
   The first comparator instantiated the clock buffer, which the channel already places in front of it, so
   signoff could not read the comparator as a cell of its own. The comparator now takes the buffered strobe.

Tail current short at ss_cold
   With L = 0.5 um the tail mirror gives 7.1 uA at the 0.34 V it has at ss_cold. An L = 1 um tail gave
   8.9 uA, but its larger well capacitance kicked a 0.05 V held node by -36 mV and set COMP early. The
   L = 0.5 um tail stays, at 7.1 to 8.3 uA (comparator bench).

Parked pair read as "VREF above"
   A strobe that overlapped the release of PARK could set COMP from the parked pair. While both pairs are
   parked, the latch inputs are now forced to a low decision.

Gate driver rise against fall
   With 2:1 pfets the driver's rise and fall delays differed by 24 ps at tt and 47 ps at ss_cold, which is
   a CHARGE width error. Wider pfets bring it to 14 ps, with 5 ps between OUT and OUT_B (gate_driver bench).

Gate driver rise against fall at the crossings
   The charge driver's rise minus fall delay reached 15.05 ps at ff, 85 C, 1.7 V (make crossings, and runs
   h2-drv-base3 and h2-drv-basex, schematic). Its bench also loaded it with switches of L = 0.15 um, while
   Mp1 to Mp3 are drawn at 0.25 um. With the drawn switches, 6 fF of route and the reference's four reset
   units on the reset driver, the same sizes gave -0.2 to 13.5 ps, and OUT_B lagged OUT by 16.4 ps at ss,
   -20 C, 1.7 V, over the 15 ps skew row (gate_driver bench, runs h2-drv-oldload3 and h2-drv-oldloadx,
   schematic).

   Timing each internal node showed where the spread comes from. The input inverter's trip point moves
   with the corner against the logic's 100 ps edge, which puts -6 to +11 ps into OUT's rise minus fall and
   the same with the opposite sign into OUT_B's. The output inverter moves the other way, and the pass gate
   adds to the input's term, less so with a wide pfet. We widened the pass pfet to 3.45 um, the OUT pfet
   to 5 um and the OUT_B pfet to 4 um, set the input inverter to 0.96/2.88 um (the same 3.84 um of gate on
   the logic) and the complement path's first inverter to 0.92/2.75 um. Rise minus fall is now -5.6 to
   6.3 ps and the skew at most 9.9 ps over the three corners and four crossings (runs h2-drv-final3 and
   h2-drv-finalx, schematic). About 12 ps of corner spread is left from the input inverter.

   ================== ======================= ======================= =======================
   corner             first sizes, old load   first sizes, drawn load new sizes, drawn load
   ================== ======================= ======================= =======================
   tt                 10.85 / 3.71            9.29 / 8.96             4.33 / 4.39
   ss_cold            0.85 / 4.59             -0.19 / 16.43           -5.64 / 9.89
   ff_hot             14.31 / 5.30            12.42 / 5.56            4.89 / 7.81
   ss_cold_1v7_low_rc 0.85 / 4.59             -0.19 / 16.43           -5.64 / 9.89
   ff_hot_1v7         15.05 / 4.37            13.50 / 9.58            6.28 / 5.21
   ff_hot_1v9_high_rc 14.31 / 5.30            12.42 / 5.56            4.89 / 7.81
   ss_cold_1v9        4.68 / 2.07             3.40 / 9.18             -1.25 / 4.72
   ================== ======================= ======================= =======================

   Each cell gives rise minus fall of the charge driver and the worst skew, in ps. The bench has no
   resistors or capacitors of the kit, so the corners that differ only in passives give the same figures.

Comparator input rebuilt on followers
   The first cut's PMOS pair changed state between the charge and the decision (above). The comparator now has
   a PMOS follower on each held node and four on VREF, each with its own 2.5 uA source, always-on NMOS pairs
   steered by cascodes to the loads or to VDDA, and an NMOS latch. Its first versions failed as follows
   (comparator bench, schematic):

   - The reference reached the latch 6.7 to 8 ns late, 4 to 5 mV, because its followers must charge their
     output at the ramp's slope and the pair's moving common source drags the held side. A constant sink of
     about 190 nA on each held-side follower output now leads by the same amount. As a PMOS source on VREF the
     lead lost tracking at ss_cold with 0.56 V held, and as one narrow device (W=0.42 L=10) its ratio moved
     with the corner, so it is a stack of W=1 units on VBN.
   - The latch drove its load nodes from 1.24 to 2.33 V and shook the follower outputs by 30 mV. Cascodes
     between the pairs and the loads cut that to 0.16 mV.
   - Selecting a pair by switching its tail dropped the held node 66 mV at unpark, with a 220 ns recovery
     through the follower bias. The pairs now run all the time and only their drain current is steered.
   - The offset sigma was 3.8 to 4 mV with the latch's cross pair behind a gain of about 3. A wider pair, 55
     kOhm loads and a larger latch bring it to 1.93 and 2.01 mV, still over the 1.5 mV aimed at.
   - With L = 1 um latch devices the decision took 3.3 to 3.9 ns against 3.0 ns of CLK high. L = 0.5 um
     gives 1.1 to 2.3 ns.

Comparator reworked for offset, latch speed and headroom
   The comparator's own review (design review, cases 20 to 24) and the offset bench left five faults. The
   offset sigma was 1.93 and 2.01 mV, VREF lagged an unloaded 4·Cs at the ramp start, the held follower could
   not track a 25 V/us charge, the latch left small inputs unresolved at ss, -20 C, 1.7 V with low R and C,
   and the pairs' tails had 4 mV of headroom at ff_hot. The comparator bench now charges Cs at 25 V/us up to
   edge 3 and measures each decision against unloaded copies of Cs and 4·Cs. Its error is the code offset
   that the comparator adds, including the charge that the followers take from VREF. On the old comparator
   that error was 1.0 to 2.2 mV over tt, ss_cold and ff_hot, and 1.84 mV at ss_cold_1v7_low_rc.

   We made the following attempts (schematic, 30 samples at tt for the sigma, comparator bench for the rest):

   ====  ================================================  =========================================================
   #     change                                            result
   ====  ================================================  =========================================================
   1     followers L 0.5 to 0.75 um, pairs W 24 to 40 um,  sigma 1.25 and 1.39 mV. Latch time constant 50 to 100 ps.
         loads 55 to 70 kOhm, latch with short cross       Error 2.0 to 3.2 mV, and 4.3 mV at ss_cold with 0.56 V
         devices, differential detectors                   held, before the lead was set again
   2     followers L 1 um at 3.75 uA                       sources 10 mV from saturation at ss_cold with 0.56 V
                                                           held, preamplifier gain down 20 %. Dropped.
   3     pairs W 60 um, loads 90 kOhm                      preamplifier output pole about 7.6 ns, error spread
                                                           3.8 mV over levels and corners. Dropped.
   4     lead switched on with its pair                    its turn-on kicked VBN by 5 mV and the error spread
                                                           grew to 3.9 mV. Dropped.
   5     pairs W 48 um, loads 80 kOhm, lead 440 nA         sigma 1.35 and 1.19 mV, error -1.57 to +1.57 mV at tt,
         (kept)                                            ss_cold and ff_hot, -1.52 to +0.93 mV at the crossings
   6     old followers and pairs with the new latch        error 0.74 to 1.72 mV at tt, ss_cold and
         (not kept)                                        ss_cold_1v7_low_rc before the lead was set again, a
                                                           spread of about ±0.5 mV. Sigma not run, about 1.9 mV
                                                           from the device sensitivities.
   ====  ================================================  =========================================================

   The error against the copies comes mostly from the reference path. The followers on VREF must charge their
   outputs at the ramp's slope, so their Vsg drops, their gates take charge from VREF, and the preamplifier's
   output pole adds its own delay. The lead current cancels the sum at one point, but the sum grows with the
   followers' gate area and the load on their outputs, and those are the areas that set the offset sigma. We
   found no sizing within the 20 uW that meets the 1.3 mV aim for the sigma and the 0.75 mV share for the error
   together. The error that is left changes with the held level by about 1 mV and with temperature by about
   0.7 mV, because the lead's shift follows kT/q while the output pole's delay does not.

   The latch's cross devices are now L = 0.25 um (NMOS) and L = 0.15 um (PMOS). At ss_cold_1v7_low_rc the
   split of the two sides grows with a time constant of 55 to 99 ps, down from 360 to 760 ps. The detectors
   that set the output latch are differential, so both sides sagging together no longer sets and resets it.
   The longer followers and wider pairs raise the common source by about 75 mV, which leaves the tail
   79 mV above saturation at ff_hot with both inputs at 0 V.

   The top of the held range stays tight. At ss, -20 C, 1.7 V with 0.56 V held the follower sources sit
   48 mV above saturation (88 mV before), the followers' input capacitance rises from 6.3 fF to 12.4 fF
   on a held node and 13.2 fF on each reference follower, and the error there is among the largest.
   Below 0.45 V, and at tt and ff_hot over the whole range, the input capacitance is within 0.2 fF of the
   old comparator's on each held node and within 0.4 fF on VREF.

   In the channel bench at tt with the extracted core the codes are 11 and 113 on stage 1 and 11 and 112 on
   stage 2 for 1.98 and 17.98 ns, a largest error of 3.06 LSB against 2.07 LSB before (function_typ, met).
   The old comparator's error of +1.2 to +1.5 mV at tt had hidden part of the channel's negative offset. The
   power bench gives 128.6 uW at tt, and the comparator bench 37.3 uA of idle current (37.1 uA before).
   The noise bench at tt gives 149 uV for the comparator against 192 uV before, and 19.7 ps of timing noise
   in all against 20.4 ps.

Lead set for the channel, and the ratio trim again
   With the lead at 440 nA the channel read 11 at 2 ns on both stages at tt (1.98 ns, floor 12), so the rest
   of the channel decides about one LSB early once the reference path's lag is cancelled in full. We ran the
   channel bench at tt with the extracted core for three longer lead devices (``signoff sim
   signoff/pestac.toml channel --corner tt --samples 0`` in copies of the tree). The codes at 2 and 18 ns
   were 12 113 12 113 at 3 um, 12 114 12 114 at 5.5 um and 13 114 13 114 at 9 um, so the code at 2 ns turns
   over between 5.5 and 9 um and 5.5 um puts it near the middle of the ±0.5 LSB window. The comparator bench
   then reads the decision 3.1 to 5.3 mV late against the unloaded copies at tt, ss_cold and ff_hot, which is
   the part of the reference path's lag that the lead now leaves in. Where the other one LSB comes from is
   not found yet. The held levels of the channel at tt lie on a line that crosses zero about 250 ps after
   the EVENT-to-STOP delay starts, and the core alone (core_ramps) shows a pedestal of the same sign.

   The crossings of the reference with the held levels also gave the channel's gain. With the 62 fF trim
   the 16 ns between the two delays spanned 101.4 clock periods at tt, an FSR of 20.2 ns (20.0 at ss_cold and
   20.35 at ff_hot), so the codes at 18 ns ran one to two LSB low although core_ramps read 19.98 ns. The trim
   is now 5.84 um on a side, about 72 fF. With both changes the channel bench reads 13 115 12 115 at tt,
   11 114 11 114 at ss_cold and 13 114 13 114 at ff_hot (``signoff sim signoff/pestac.toml channel --corner
   tt,ss_cold,ff_hot --samples 0``, extracted core), a largest error of 0.67, 0.65 and 1.49 LSB against 2.07,
   0.95 and 2.48 before. DRC and LVS of the core are clean with the larger trim.

Code 0 three LSB wide at the first strobes
   The bottom_codes search on the whole channel with the extracted core (``signoff sim signoff/pestac.toml
   bottom_codes --corner tt``) found the first code above 0 at 0.49 ns on both stages, and stage 2 went from
   code 0 at 0.47 ns straight to code 2, so code 0 was 3.15 LSB wide against the 1.8 LSB that the DNL limit
   leaves. The lead current sat on the held followers' outputs all the time, so it shifted the held side down
   by about 6 mV before the reference was even released, while the lag it was sized to cancel only builds up
   once the ramp runs. The first strobes therefore decided early. The model did not show it, because its
   lowest fitted level was code 8 and Voff was held flat below it.

   Three attempts, each at tt with the extracted core:

   1. The lead steered onto the held follower's output at the edge that starts the ramp, and only for the
      selected pair. The codes at 2 and 18 ns fell from 13 and 115 to 11 and 113. A step in a follower's
      current reaches its floating input through the gate's capacitance to the well, which is tied to the
      output: the comparator bench read the held node 4.7 to 5.0 mV below its unloaded copy at the decision,
      against 0.1 mV before. Taken back.
   2. The lead moved to the preamplifier's loads, steered from the held side to the reference side at the
      ramp's start edge, 670 nA for the same error against the copies as before (3.0 to 4.2 mV). Code 0 was
      still 2.55 LSB wide. A stage run of the model fit with ten charge times from 0.25 to 17.5 ns showed why:
      against VREF itself the threshold was 3 mV early at the first two strobes and caught up over five, and
      VREF stood 2.05 mV above its mid-ramp line at the first strobe, still 0.4 mV at the tenth. With the
      comparator's reference followers moved to a separate capacitor VREF's line held within 0.02 mV, so the
      followers on VREF take charge from it as their outputs start to ramp, and the lag builds up slowly.
   3. (kept) A steered feed of about 0.6 uA carries the followers' charging current while VREF ramps, the lead
      at the loads is cut to about 250 nA, and one IbiasN unit on the held side's load centres the codes.
      From an ideal source, 0.25, 0.42 and 0.6 uA of feed left the threshold 1.6, 0.6 and 0 mV early at the
      first strobes. With the kept sizes VREF stands 0.68 mV above its line at the first strobe, and the
      threshold against VREF stays within 0.5 mV from the second strobe to code 12. Without the centring unit
      the channel read 12 and 114 at 2 and 18 ns and code 0 was 2.31 LSB wide: VREF now keeps the 2.6 mV that
      the followers took from it, and a short charge holds less than the stage's line (1.65 mV less at
      0.25 ns). With it the channel reads 13 and 116, and code 0 is 1.11, 1.08 and 0.92 LSB wide at tt, ss_cold
      and ff_hot, with codes 1 and 2 each at least 0.36 LSB wide (bottom_codes at the three corners).

   The comparator bench now reads the decision 5.9 to 8.8 mV late against the unloaded copies, nearly all of it
   the centring unit, since the bench's ideal charge has no short-charge deficit and its 4·Cs has no follower
   lag left to make up. The codes 1 and 2 are 0.6 to 0.7 LSB wide, because a short charge climbs faster than
   the stage's line until about 0.8 ns.

Code 0 missing on a settled channel
   The bottom_codes search placed its shortest probe at 0.08 ns and its first photons in the first frames after
   power-up, and its code 0 row had only an upper bound, so a stage without code 0 passed it. The search now
   places stage 2's photon in frame 1 and stage 1's in frame 2, so both conversions start 2 us or more into the
   run, aims one probe of each stage at 0.1 LSB once the grid has told the SPAD's delay, and takes each photon's
   stage from its frame, since a CHARGE pulse that short never reaches half swing. A new row holds the longest
   delay still read as code 0 to at least 0.2 LSB. With the centring unit on the held side's load the run
   ``signoff sim signoff/pestac.toml bottom_codes --corner tt,ss_cold,ff_hot --samples 0`` (extracted core)
   read code 1 at 15.6 ps on stage 2 at tt and ss_cold and on both stages at ff_hot. Stage 1 kept code 0 to
   0.145 ns at tt and 0.13 ns at ss_cold, and both stages turned to code 2 near 0.22 ns at every corner. With
   stage 2's photon moved to frame 3 its code 0 was still missing at tt, so it is no settling.

   A charge under about 0.1 ns holds nothing, because the logic's 100 ps edge through the gate driver never
   swings Mp1's gate to the bottom, and up to about 0.8 ns a charge holds less than the stage's line, so near
   code 0 the held level hardly moves with the delay. Where code 0 ends is then set by how far the threshold
   at the first strobe sits above the held level of no charge, and the whole centring unit put it under that
   level on stage 2. Attempts, each on the whole channel with the extracted core at tt, ss_cold and ff_hot (a
   scratch bench in a copy of the tree that runs the bottom_codes decks at fixed delays, not kept):

   1. No centring unit. 0.016 to 0.24 ns read 0 on both stages at every corner and so did 0.30 ns, except on
      stage 2 at ss_cold, so code 0 was 1.9 LSB wide or more. 2 ns read 12.
   2. A charge driver for CHARGE1 and CHARGE2 whose output pull-ups run from a 1.3 V rail, so the gates cross
      lower and the falling one leads (stage alone, schematic core, a scratch deck of 18 widths). Node x then
      no longer rises about 12 mV at each turn-on, and the deficit against the line at 0.25 ns fell from
      0.72 to 0.06 mV at tt, 0.89 to 0.03 mV at ss_cold and 0.77 to 0.06 mV at ff_hot, within 0.1 mV from
      0.2 ns up. A charge under 0.1 ns still held nothing, the line moved 45 ps later, and each driver drew
      2.4 uA, put three times the gate on the logic and left 5 mV to the 1.95 V range at ff_hot. Not taken.
   3. (kept) Half an IbiasN unit (W 1, L 8) in place of the whole one. 0.016 and 0.12 ns read 0 and 0.24 ns
      read 1 on both stages at every corner, and 2 ns read 13. The search (``signoff sim signoff/pestac.toml
      bottom_codes --corner tt,ss_cold,ff_hot --samples 0``, extracted core) then put the end of code 0 at
      0.19 to 0.23 ns on both stages at tt, 0.15 to 0.21 ns at ss_cold and 0.18 to 0.22 ns at ff_hot, so code 0
      is 1.08 to 1.47 LSB wide, and codes 1 and 2 are at least 0.48 LSB wide. The comparator bench reads the
      decision 3.3 to 7.3 mV late against the unloaded copies (6.5 to 9.5 mV with the whole unit).

   The model's fit read its short charges from 0.1 ns up and dropped a strobe whose threshold lay below them,
   so it kept code 0 where the channel had none. Its short charges now start at 0.02 ns, which holds nothing,
   and a strobe that decides low at every short charge gets its threshold at the shortest one. With the half
   unit the fit puts code 0's end at 0.21 to 0.23 ns at the three corners, against 0.15 to 0.23 ns on
   transistors.

Bottom-code search lost its aim at ss_cold
   The bench's photons are placed for the SPAD model's delay at typical. At ss_cold the EVENT comes 0.27 ns
   later, so the grid's 0.1 and 0.25 ns photons came after their falling STOP and were measured 19.8 ns from
   the next one. Their 19.7 ns of aim error went into the mean that aims the later probes, which then landed
   at 4.8 to 12.3 ns. The aim error is now taken within half a STOP period, so such a photon tells the SPAD's
   delay as the others do.

   On the schematic core at tt stage 1's code 0 ends below the shortest photon that the bench places (0.08 ns),
   and the search tried 0.08 ns six times, once in every step, because the bracket's middle was put back to
   0.08 ns each time. A delay already tried is now not tried again.

Ramp benches read the settled held level
   With the comparator as its load, ramp_core read the droop from 10 ns after the charge, while the held
   node's follower was still catching up, and the slopes from the first nanoseconds of a charge, while the
   follower's lag was still building. The conversion sees the level after the follower has settled, about
   70 ns after the charge. The bench now takes each held level 80 to 100 ns after its charge and the slope as
   that level over the charge time, so a pedestal of a few mV counts in the slope (under 1 %). At
   ss_cold_1v7_low_rc and ff_hot_1v7 the ratios are then 41.2 to 41.5 and the droop -0.09 to +0.35 mV, all
   within their rows (before the trim and lead changes above). The reference reset row now reads the size of
   VREF's distance from VSSA, because the followers on VREF pull it under VSSA (-0.83 mV at ff, 85 C, 1.7 V
   20 ns into the reset), and the row is judged at that crossing too. At 50 ns the distance is under 40 uV,
   and the shortest reset before a ramp starts again is 30 clock periods, 187 ns. Those figures were taken
   with the earlier comparator. With the reworked comparator, the 72 fF trim and the 5.5 um lead (``signoff
   sim signoff/crossings.toml comparator ramp_core`` at the four crossings) the ratios are 41.5 to 42.0, the
   droop 0.40 to 1.38 mV, over its row at ss_cold_1v7_low_rc, and VREF is 0.79 to 2.10 mV under VSSA at 20 ns
   and under 0.11 mV at 50 ns. The larger followers take more charge from VREF as it falls. Both rows are open.

First held voltage after power-up 6 mV low
   In the channel bench the first observed held voltage read 6.7 mV below the later ones (schematic, tt), and
   its code one to three LSB low. The held nodes float in the operating point, before the logic drives the
   resets, and gmin left them near 1.1 V. When the resets pulled them down, the followers' sources fell
   0.9 V and kicked the follower bias by 15 mV, which recovered over about 300 ns while VREF sat in reset,
   so only the floating held node took the follower's change of Vsg through its gate capacitance. The
   channel benches now start the three held nodes discharged, as they are after power-up.

Kickback on the held node
   Between unpark and the crossing the held device's drain falls by half the tail current times its load,
   and its gate-drain overlap pulls the held node down 10 to 16 mV (comparator bench, all corners). In
   the first whole-channel run this and a slow reference reset (below) made the 2 ns codes read 6 LSB low.
   A rework of the comparator (neutralising dummies, wells at VDDA, source followers before an NMOS latch)
   took the kick to 2 to 3.5 mV but decided before the ramp at ss_cold with 0.05 V held, so it was not taken.
   The kick is instead matched on the reference: a 7.5 fF capacitor from the falling RESET_REF gate puts
   about -12 mV on VREF at the ramp start. It matches the kick at typical and leaves about +0.5 LSB at
   ss_cold and -0.9 LSB at ff_hot, which the offset budget of ±0.5 LSB does not cover yet. The capacitor was
   removed when the comparator input was rebuilt on followers.

Ramp start moved late, then back
   Starting the ramp three counts late took the kickback offset back for most codes, but a held level
   below the kick already loses to VREF = 0 before the ramp starts, so codes 0 to 2 merged into code 0 (RTL
   testbench with the kick modelled). The ramp start stayed at edge 7, and the kick is matched on VREF.

Comparator nodes above VDDA at every latch reset
   The terminal_voltages row takes the largest voltage across any two terminals of any channel transistor over
   a whole-channel run, against the 1.95 V range of the 1.8 V devices. It read 2.19, 2.01 and 2.42 V at tt,
   ss_cold and ff_hot with the extracted core (``signoff sim signoff/pestac.toml terminal_voltages``), all in
   the comparator, and comparator_range, the comparator alone unbalanced both ways while strobed, read 2.18,
   2.00 and 2.40 V. Three causes:

   - At each reset the side resets pulled the latch's sides to VDDA, and the tail followed to about 1.5 V
     through the input devices (W 6, L 0.5). Their released gate charge lifted the preamplifier output whose
     pair device carries no current, which sits at VDDA, up to 0.5 V above it. Only the 80 kOhm load pulled it
     back.
   - The sides' rise reached the winning decide node through the cross devices' gates and lifted it 0.2 V
     above VDDA.
   - In the output latch the node between a NOR gate's PMOS floated and was lifted 0.19 V above VDDA, and
     state dipped 0.2 V below VSSA when state_b fell.

   Three attempts on the preamplifier outputs, each in a scratch deck of the comparator alone at ff_hot with an
   ideal held level (the forerunner of comparator_range):

   1. An NMOS on each output with its source and drain on CLK, to hand back the input devices' charge. CLK's
      edge moved its charge before the tail moved theirs, and the outputs spiked to 2.37 V. Taken back.
   2. Inputs of W 3, L 0.25 (a quarter of the charge), 20 fF on each output and three IbiasN units on each
      load, which keep both outputs 0.15 V down: 1.93 V. The units took that much headroom from the cascodes,
      and the threshold's sigma over 30 samples at tt (comparator_offset) rose from 1.22 and 1.35 mV to 1.67 and
      at least 1.19 mV; one sample's threshold left the bench's sweep. Taken back.
   3. (kept) The same inputs and capacitors, and a PMOS clamp on each output whose gate sits one diode drop
      under VDDA. At VDDA it sinks about 5 uA and takes a kick in its exponential, and near balance, 0.4 V
      lower, it is off. Sigma 1.48 and 1.46 mV over the same samples. Inputs of W 1.5, L 0.5 kick as little,
      but took 0.8 ns longer from the strobe to the detector at ss_cold.

   The sides are no longer reset: they charge through the cross devices to a threshold under the decide nodes,
   which takes the decide overshoot to 0.1 V. A PMOS between the decide nodes at reset and reset devices of
   W 0.6 take it to 0.04 V. 10 fF on each detector output keeps CLK's rise through the precharge device from
   lifting it 0.08 V. The output latch is now two keeper inverters that single NMOS devices set, reset and
   clear, with 12 fF on each side.

   comparator_range now reads 1.84, 1.75 and 1.96 V. Its largest at ff_hot is COMP 0.05 V above VDDA as it
   falls, and with a 5 ps step the same deck reads 1.95 V with either integration method, so part of the
   figure at the bench's step is the trapezoidal method's ringing. The comparator bench reads the decision
   0.4 mV later at tt, 0.7 mV at ss_cold and 0.1 mV at ff_hot (worst of both pairs and three levels), and
   from the strobe to COMP 1.19, 1.90 and 0.90 ns (0.99, 1.26 and 0.74 ns before).

   In the whole channel (terminal_voltages at tt and ff_hot, which now prints each block's largest) the
   comparator's largest is 1.86 V at tt and 1.94 V at ff_hot. The row still misses, at 1.954 V at tt and 2.07 V
   at ff_hot, outside the comparator: in the bench's first nanosecond PARK1 and PARK2 rise from the operating
   point's 0 V with CLK low, WINDOW falls, and the clock buffer's node between its NAND's two NMOS floats to
   0.17 V under VSSA. In operation WINDOW moves just after a rising CLK edge, which ties that node to the
   NAND's output, but RST_N, which is asynchronous, can park both pairs with CLK low. The gate drivers' outputs reach 1.995 V and one PMOS of the extracted core 1.956 V at
   ff_hot. Those blocks are not mended here.

Terminal voltages judged as held levels
   The peaks left over 1.95 V after the comparator's mend are switching overshoots at the outputs of the gate
   drivers and the clock buffer, shorter than 0.5 ns. The clock buffer's node under VSSA needs WINDOW to fall
   while CLK is low, which happened only in the bench's first nanosecond and which the datasheet's timing of
   RST_N does not allow. No circuit was changed for them. The row now takes, for each terminal pair of each
   channel transistor, the
   largest level held for 0.5 ns from the first FRAME on, and prints the peak and its device beside it. With
   the half centring unit (``signoff sim signoff/pestac.toml terminal_voltages --corner tt,ss_cold,ff_hot``,
   extracted core) it reads 1.826, 1.723 and 1.930 V held, against peaks of 1.921, 1.856 and 1.999 V, all
   peaks at a gate driver's output.

Channel
-------

VREF started 8 to 10 mV high
   When a pair unparks, its reference gate dumps its charge onto VREF. One reset unit (about 8 ns on 1.1 pF)
   left 8 to 10 mV of it at edge 7 (channel bench, tt). The reference reset is now four stage units, about
   2 ns, whose injection on 4·Cs also cancels a stage's reset pedestal on Cs.

Gain 6 % high with the real comparator
   The first ratio trim (119 fF) assumed one input device of the comparator's size on every node. In the
   channel the codes ran 6.4 % steep at typical. The trim is now 46 fF.

Slow transient
   The first channel run took 16 minutes for 9 us: the 50 ps print step capped the time step, and the latch
   and clock buffer switched through the whole frame. The step is now 0.5 ns and the strobe is gated to the
   window in which a pair is unparked, which brings a channel run to about 10 minutes at typical.

Looser solver tolerance tried and dropped
   With reltol 3e-3 a 3 us trial ran a quarter faster and moved a held voltage by only 0.14 mV, but in the
   whole channel the two identical stages then read 11 and 13 at 2 ns, and their pin delays differed by
   5 ps. The default reltol of 1e-3 gives both stages the same codes, so the decks keep it.

Reset noise read as its square root
   ngspice prints the integrated noise of a .noise run as an rms voltage, and the first noise script took
   its square root again, so the reset terms read 10.9 mV. The script now takes the value as printed, and
   the stage reset term reads 118 uV against 119 uV of kT/C for the 290 fF on the held node.

A channel run that never finished
   In a ``signoff run`` of the channel configuration after the comparator's range mend, and again in
   ``signoff sim signoff/pestac.toml bottom_codes --corner ss_cold``, the same three-frame deck of the
   bottom_codes search (step 3, run 1) ran at full CPU for its whole 20 minutes, and the bench gave no value at
   ss_cold. Run with signoff's .spiceinit (ngbehavior hsa, numdgt 10) the deck stops advancing between 2242.80
   and 2242.82 ns, in a latch reset, every time; without that file, or with a print step of 0.45 instead of
   0.5 ns, it finishes in 1.4 to 2.1 minutes (fourteen runs). The step change moved the measured delays by
   15 ps, so it is not a fix. The cause is not found. Since the search's photons moved to frames 1 and 2 its
   decks are others, and every ss_cold run of it has finished (two so far), but a deck may still stop.

Layout
------

Reference coupled onto the held nodes
   In the extraction each held node has 2.3 fF to VREF (and 0.64 fF to the other held node, 3.1 fF before
   VSSA shields went between C1 and C2). As VREF ramps to a held level of 0.45 V it lifts that node by about
   3.7 mV, which the comparator bench on the schematic core did not show (+1.7 to +3.4 mV of held-node move in
   300 to 400 mV conversions on the extracted core, against +0.16 mV on the schematic). The lift is
   proportional to the level, so it acts as gain, and the trim was sized on the extracted core with it in.
   Shields between the CREF straps and the C1 and C2 top plates would take it out and are not drawn yet.

Crossings
---------

Two rows of signoff/crossings.toml missed at a crossing in make crossings (schematic). The charge driver's
rise minus fall delay was 15.05 ps at ff, 85 C, 1.7 V against its 15 ps share, and is now within 6.3 ps
(Gate driver rise against fall at the crossings, above). The comparator's error at the decision, now read
against unloaded copies of Cs and 4·Cs, is 1.52 mV at the worst crossing against its 0.75 mV share, after
the rework described under "Comparator reworked for offset, latch speed and headroom".

Ramp benches loaded with the comparator
   stage_ramp and ramp_core loaded each held node and VREF with one PMOS device of the first comparator's
   input size on an ideal 5 uA tail. They now load them with the comparator itself, parked with its latch
   clock and strobe window low, as core_ramps does. Two rows of the core then miss at the crossings and a
   third is not judged (run h2-x, schematic). The held node keeps rising after the charge ends, by 31 to 53 mV
   in the next 20 ns in stage_ramp and by a further 11 to 27 mV over 3 us in ramp_core, and the stage slope 16
   to 18 ns into the charge is 12 to 14 % steeper than 2 to 4 ns into it. Both fit the lag of the held node's
   follower behind the charge, which the comparator's open findings list. Stage 2's slope, taken 2 to 8 ns
   into its charge, is 4 to 6 % below stage 1's (5 to 15 ns), so its ratio falls under 37.04. VREF also ends
   0.28 to 0.83 mV below VSSA 20 ns into its reset, and signoff does not judge that row on a negative figure.
   No limit was set from the old load, and none was changed.

   ======================= ================== ================= ===================== ===============
   row                     crossing           old load          comparator            limit
   ======================= ================== ================= ===================== ===============
   core_slope_ratio_stage1 ss_cold_1v7_low_rc 37.75             37.31 (met)           37.04 to 43.48
   core_slope_ratio_stage2 ss_cold_1v7_low_rc 37.86             35.20 (missed)        37.04 to 43.48
   core_held_range         ss_cold_1v7_low_rc 0.490 V           0.540 V (met)         at most 0.56 V
   core_droop              ss_cold_1v7_low_rc 0.037 mV          26.6 mV (missed)      ±0.98 mV
   core_reference_reset    ff_hot_1v7         9.1 uV            -0.83 mV (not judged) at most 0.33 mV
   ======================= ================== ================= ===================== ===============

   The old figures are from make crossings at 4b6069d. Over the four crossings, stage 2's ratio is 35.20
   to 37.11 (three miss), stage 1's 37.31 to 38.82, and the droop 10.8 to 26.6 mV (all four miss).

   At tt with the extracted core the ratios are 36.96 and 35.25 and the droop 12.3 mV, against 37.27,
   37.33 and 0.28 mV with the old load (runs h2-ramp-new-tt and h2-ramp-old-tt-core). The conversion error
   that an ideal comparator would see there falls from -8.3 and -4.1 LSB to 0.25 and 0.19 LSB, because
   VREF carries four of the same followers, so the rows on the held node alone overstate what the code sees.
