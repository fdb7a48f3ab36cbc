Design review
=============

The plan was read before any design work, with the specification alone, by readings that had no part in
writing it. Each reading worked concrete cases through the plan (headroom, range, the logic's sequences, the
benches' run time) and reported only faults that it could show with a failing case. The plan was fixed, and no
limit was eased. A second reading of the plan later added the cases 11 and 12, again by reading alone.
A later reading of the first cut and of the plan for corners, layout, model and logic, by reading alone, added
cases 25 to 30. Case 31 was found with the model bench and case 32 with the gate-level run.

The first cut was then read against its netlists and channel waveforms (cases 13 to 19), and the new
comparator input structure got a review of its own, by a reading that had no part in it and was given the
specification and the comparator's netlists only (cases 20 to 24). That reading ran eight scratch ngspice
decks of its own at tt, ss_cold, ff_hot and ss, -20 C, 1.7 V with low resistors and capacitors.

The table keeps each failing case, its severity, the fix, and the test or run that now covers it. "Not yet
covered" means that the part the case needs is not built, and the case stands in ``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The converting pair's reference input left VDDA on the edge that released RESET_REF. The gate's
       accumulation charge (30 to 90 fC) then lands on the 1 pF ramp and starts VREF 8 to 23 LSB high, so every
       code reads low.
     - serious
     - PARK falls at edge 4, break before make, while RESET_REF holds VREF at VSSA until edge 7.
     - channel bench at 2 ns (function_typ); the RTL testbench checks that PARK falls three edges or more
       before RESET_REF.
   * - 2
     - pfet_01v8's threshold (about -1.0 V long, -0.85 V short, 70 mV higher at -20 C) leaves a long input pair
       only 0.13 to 0.33 V of input range at ss, -20 C, 1.7 V, below the 0.56 V held maximum, so the tail
       drops out and the crossing state moves with the code.
     - serious
     - Short, wide input devices in weak inversion with their own tail bias, cascode wells at their sources,
       short and wide Mp1 and Mp2, held range computed from the kit at that corner.
     - comparator bench at ss_cold, held levels up to 0.56 V (offset, tail current and Vds); function_corners
       and inl at ss_cold.
   * - 3
     - The comparator's output latch held the previous conversion's decision, so the first read of a new
       conversion banked a constant code. A decision at edge k is also only readable at edge k+1.
     - serious
     - The output latch is cleared while both pairs are parked, COMP is registered one edge after its strobe,
       and the bank takes the GRAY of the strobe edge.
     - channel bench: a 2 ns conversion right after an 18 ns one of the other stage; RTL testbench cases
       "frame after full scale" and "frame with no EVENT".
   * - 4
     - Two pairs shared one pair of loads and were selected only at their reference inputs. The parked pair's
       whole tail on one load unbalances the latch by about 0.5 V, and COMP sticks.
     - serious
     - Each pair has its own loads, and the latch input selects the converting pair.
     - channel bench with both stages converting in turn.
   * - 5
     - The ramp started at the GRAY-0 edge, so the code was ceil(delay/LSB): code 0 never occurred and code 127
       was two LSB wide, and the code offset had no budget.
     - serious
     - The ramp starts one count before GRAY 0, so the code is floor(delay/LSB), with a ±0.5 LSB offset budget
       at every corner.
     - channel bench at 2 ns; dnl row (code_density bench, code 0 and code 127 at three corners).
   * - 6
     - A photon within clock-to-Q plus setup of a falling STOP missed that edge and charged for 20 ns more,
       which zero-delay RTL cannot show.
     - serious
     - A photon flip-flop and a replica of it that rises at every falling STOP sit behind matched lines, and
       the stop flip-flop samples the photon on the replica's edge, so the stop aperture stays at the falling
       STOP. (The first fix sampled an undelayed mark on a delayed STOP; the gate-level run showed its aperture
       173 ps late at the slow corner.)
     - gate_level bench: photons 0.05, 0.1, 0.2 and 0.3 ns before a falling STOP on both stages, routed
       logic in Icarus with the flow's SDF at slow, typical and fast (gate_level_codes), described in
       "Gate-level run of the conversion control".
   * - 7
     - The pair of the stage that had just started observing stayed on VREF during edges 0 to 7, so an early
       photon read 1 to 2.6 LSB apart from a later one.
     - moderate
     - Separate PARK1 and PARK2; a pair stays parked from edge 138 of its conversion to edge 4 of the next.
     - linearity bench, photon at edge 1.
   * - 8
     - The benches ran 1 us frames against the 2 us sequence, so the longest hold (2.86 us) never ran and the
       CPU budget was half the real one.
     - moderate
     - Every bench runs the 2 us frame, and the linearity bench converts a photon from edge 1.
     - linearity bench at ff_hot (longest hold); CI time.
   * - 9
     - With the logic on VDDA, its clock currents (about 260 uW) were invisible to the power bench in d_cosim
       and returned through the reset level of Cs.
     - moderate
     - The logic has its own VDDD and VSSD, and the power row is VDDA alone.
     - power bench, VDDA current only.
   * - 10
     - function_typ (4 LSB) had no budget, and the 3.5 % gain allowance alone used it up at 18 ns.
     - moderate
     - At typical the gain error is held under 2 % and the offset under 1 LSB.
     - channel bench (function_typ).
   * - 11
     - A photon 0.1 ns after a falling STOP, with the STOP delay 0.2 ns above clock-to-Q plus setup: its mark
       is already high when the delayed copy of that STOP edge samples it, so the stop flip-flop sets before
       CHARGE can rise and a 19.9 ns delay reads code 0, not 127. No bench places a photon there.
     - serious
     - The replica flip-flop of case 6 holds the centre of the stop flip-flops' aperture within 20 ps of the
       falling STOP at the slow and fast corners, tighter than the 0 to 78 ps first planned, and the
       gate-level run adds photons 0.1 to 0.3 ns after a falling STOP.
     - gate_level bench: photons 0.1, 0.2 and 0.3 ns after a falling STOP (19.9, 19.8 and 19.7 ns) at three
       corners (gate_level_codes), and the centre of the stop flip-flops' aperture from OpenSTA on the
       routed design within 20 ps of the falling STOP at slow and fast (gate_level_aperture).
   * - 12
     - CHARGE rises and falls through different cells and wires of the routed logic. A falling path 0.3 ns
       faster at ss makes every charge 0.3 ns short, so code 0 is 2.9 LSB wide, yet the DNL row (model on
       RTL) and the gate-level run (short delays only) still pass.
     - serious
     - Both paths are built from matched cells that the flow keeps (a kept CHARGE gate sized so that its two
       edges match), and the gate-level run measures CHARGE width minus delay at slow, typical and fast
       corners against the routed logic's 20 ps share of the 78 ps offset budget (case 27).
     - gate_level bench: CHARGE width minus delay of both stages at seven delays, slow, typical and fast,
       within the routed logic's 20 ps share (gate_level_charge_width).
   * - 13
     - While a stage charged, its PMOS pair was parked and the held device carried the whole tail. At unpark the
       common source and the wells fell with VREF, the held node dropped 50 to 77 mV and was still 9 to 13 mV
       low at the crossing. A 7.5 fF capacitor from RESET_REF matched this at typical only (+0.5 LSB at
       ss_cold, -0.9 LSB at ff_hot), and the first conversion of a stage that never observed read 4 to 5.
     - serious
     - The capacitor is gone. Each held node drives a PMOS follower with its own constant current, VREF drives
       four, and behind them an always-on NMOS pair for each stage is steered by cascodes to shared loads or to
       VDDA, ahead of an NMOS latch. The held node sees the same device state at the end of the charge and at the decision.
     - comparator bench (move of the held node at 0.05, 0.3 and 0.56 V held, three corners); comparator_channel
       bench (move at each decision in the channel); channel bench.
   * - 14
     - The code spread was 1.69 to 1.75 LSB against 1.5, mostly shared by both stages: latch devices of
       0.075 and 0.15 um² behind a preamplifier gain of about 5.
     - serious
     - The comparator's offset and the ramp core's start and slope were measured alone over 30 samples each
       (doc/error_budget.rst, section Measured spread), and the latch sits behind the new pair and its larger
       devices.
     - comparator_offset bench with 30 samples; core_ramps with 30 samples; the four spread rows.
   * - 15
     - FSR ran from 19.65 ns at ss_cold to 21.04 ns at ff_hot, 0.56 ns from the limit before any layout.
     - serious
     - The core's own ratio moves 0.7 % over the corners. The move came from the comparator's input, which
       loaded each node through a gate whose state followed the held level. The new comparator loads VREF
       with four followers and each held node with one, and the trim (62 fF) was sized again on the extracted
       core.
     - core_ramps on the extracted core (core_fsr at three corners); linearity bench.
   * - 16
     - CI took 64 minutes (408 CPU-minutes), and 30 channel samples alone are about 235 CPU-minutes, so the
       30-minute aim cannot be met with 30 samples.
     - moderate
     - KLU in the transient decks, fewer saved nodes, and 160-edge frames in the channel bench (the linearity
       bench keeps the 2 us frame and the longest hold). The follower comparator then doubled the channel
       bench's time, so CI still needs about 90 to 100 minutes, over the 60-minute target as well as the
       30-minute aim. Both misses are written down in doc/ci_time.rst.
     - doc/ci_time.rst, with the runs that made each figure.
   * - 17
     - The clock buffer and the comparator each computed NAND(PARK1, PARK2).
     - minor
     - The clock buffer makes WINDOW once, and the comparator clears its output latch from it.
     - channel bench; the planted fault window_on_park1_only breaks that gate and must fail function_typ.
   * - 18
     - Four 40 x 40 um MIM capacitors (12.8 pF) on VBP would take about 6,400 um² of the drawn core.
     - moderate
     - In the noise bench at typical, 12.8 pF gave 19.0 ps, 3.2 pF 19.2 ps, 0.8 pF 19.3 ps and none 19.4 ps,
       because the source gates already put about 9 pF on VBP. One 20 x 20 um capacitor (0.8 pF) is kept.
     - noise bench (timing_noise) at three corners.
   * - 19
     - doc/plot_channel.py imports matplotlib, which requirements.txt did not list.
     - minor
     - requirements.txt lists every package that the project's scripts import (numpy, pytest, matplotlib,
       klayout), and make installs it before any script runs.
     - make's build/.python-ready step in CI.
   * - 20
     - Four followers load VREF, and at the ramp start they lag it. 12.5 ns after release VREF is 0.80 mV
       (tt), 0.98 mV (ss, -20 C, 1.7 V, low R and C) and 1.00 mV (ff_hot) below an unloaded 4·Cs, which puts
       +0.88, +0.89 and -0.95 mV of offset on low codes, over the comparator's 0.75 mV share.
     - moderate
     - The comparator bench measures each decision against unloaded copies of Cs and 4·Cs, and a lead
       current on the held-side followers offsets the charge taken from VREF and the followers' lag. The
       offset work made the followers longer and the pairs wider, so VREF is now 1.1 to 1.3 mV below its copy
       12.5 ns into the ramp. A lead that cancels all of it in this bench (about 440 nA) put the error within
       ±1.57 mV at tt, ss_cold and ff_hot, but the channel then read 1.7 LSB low at 2 ns. The lead is now set
       for the channel's code offset, and the bench reads the decision 3.1 to 5.3 mV late (schematic), over
       the 0.75 mV share. The one LSB by which the rest of the channel decides early is not found yet.
     - comparator bench at three corners and four crossings (error_mv_worst), channel bench at three
       corners; open, listed in signoff/pending (comparator_review, comparator_error at the crossings).
   * - 21
     - The held node's follower cannot track a 25 V/us charge: its Vsg falls by about 0.1 V during a 20 ns
       charge, so the held node ends 52 to 70 mV low and creeps back over about 90 ns. The end value does
       not depend on the path, and the earliest decision after a charge of D comes (5 + D/LSB) counts later,
       so no code error came of it, but the rule as written (same state at the end of the charge and at the
       decision) is not met.
     - moderate
     - The rule is restated against the reset: the held node's follower has the same current, Vsg and
       drain at the release of the stage's reset and at the decision, so the charge on Cs ends on the same
       input whatever the charge did on the way. A 25 V/us charge now takes 13 to 117 mV onto the follower's
       gate (0.05 to 0.56 V held, all corners), which returns before the decision.
     - comparator bench: every charge ends at edge 3, the last edge before unpark, and its decision is
       measured against an unloaded copy of Cs at three corners and four crossings. What is left of the
       error is counted under case 20.
   * - 22
     - At ss, -20 C, 1.7 V with low R and C the latch's decide nodes sag to about 0.6 V and regenerate with a
       0.63 to 0.93 ns time constant, so inputs under about 0.9 mV at the comparator input are not resolved
       within the 3.12 ns strobe and the output latch's release race decides (+0.11 to +0.23 mV).
     - moderate
     - Shorter cross devices (NMOS W/L 12/0.25, PMOS 4/0.15) and differential detectors. A detector
       conducts only once its own side is a threshold below the other, so both sides sagging together never
       reach the output latch, and a strobe that does not resolve leaves COMP low for that count. The split
       grows with a time constant of 55 to 99 ps at ss, -20 C, 1.7 V with low R and C, and 32 to 103 ps at tt,
       ss_cold and ff_hot (schematic).
     - comparator bench (latch_tau_ps_worst) at three corners and four crossings.
   * - 23
     - The window opens 0.6 ns after a CLK edge, so the first strobe after unpark lasts 2.5 ns, finds the
       preamplifier still balanced, and sets COMP at tt and ff_hot until strobe 5.
     - minor
     - None needed: the logic reads COMP from edge 9 only (FIRST_VOTE in rtl/pestac_ctrl.sv).
     - channel bench at 2 ns; RTL testbench.
   * - 24
     - At ff, 85 C, 1.9 V with 0 V held the pair's tail has 4 mV above its saturation voltage, its current is
       8.47 uA against 9.09 uA at 0.56 V held, and the preamplifier's gain falls from 4.4 to 2.9.
     - minor
     - A higher pair common mode. Followers of L = 0.75 um and pairs of W = 48 um lift the common source
       by about 75 mV, so the tail is 79 mV above saturation at ff_hot with 0 V on both inputs (schematic).
     - comparator bench (tail_margin_mv_least) at three corners and four crossings.

   * - 25
     - Once the ramp core has its layout, signoff simulates its extraction, so a planted fault that patches the
       cap array's schematic is never simulated and the faults check fails. A fault in the reference stage
       fails the same way.
     - serious
     - Circuit faults go in blocks that stay schematic: window_on_park1_only in the clock buffer and
       pair_reference_width in the comparator. The layout fault source_unit_to_other_stage patches the layout
       script and is built with ``make core``.
     - the faults check of ``signoff run`` on signoff/pestac.toml and signoff/ramp_core.toml.
   * - 26
     - A slip in the reference stage that bends its ramp by 10 % moves model and channel together, because the
       fit carries it into the model, so the agreement does not move and DNL moves by about 0.05 LSB. Such a
       model fault would not be caught.
     - serious
     - The model's fault is a slip in a fitted block that stays schematic and moves the end codes (a comparator
       slip that offsets its threshold by more than an LSB).
     - dnl row under the fault pair_reference_width at tt, ss_cold and ff_hot (code_density bench).
   * - 27
     - The ±0.5 LSB (78 ps) offset budget was given whole both to the routed logic's CHARGE width and to the
       analog channel. At ss, +0.45 LSB in each passes both checks and makes code 0 0.1 LSB wide (DNL -0.9),
       while the dnl row runs the model on zero-delay RTL and passes.
     - serious
     - The 78 ps are split: routed logic 20 ps, gate drivers 15 ps, comparator 30 ps (0.75 mV), pedestals and
       droop 13 ps.
     - gate_level bench (CHARGE width minus delay at three corners, against 20 ps); gate_driver row of the
       crossings configuration (±15 ps); comparator bench (comparator_error, open under case 20); channel
       bench at 2 ns; dnl row.
   * - 28
     - The agreement bench runs the channel at seven delays on each stage plus the fit's block runs with the
       extracted core, so one command reaches signoff's default 30-minute limit and times out.
     - serious
     - The model bench runs the seven delays in 160-edge frames, has ``minutes = 60``, and no fault reruns it.
     - model bench in every CI run; doc/ci_time.rst.
   * - 29
     - A FRAME before edge 138 makes the converting stage the observer without its reset, so its start and
       finish flip-flops stay set, the new photon is lost and the old voltage is converted with HIT high.
     - moderate
     - The new observer stays in reset to edge 16 whenever the ending frame gave it less than 16 edges of reset,
       and its window opens there.
     - logic bench, case "FRAME arriving early" (doc/logic.rst).
   * - 30
     - PMOS source followers on the held node lift the pair's input to 0.95 V or more, above a PMOS pair's
       0.65 V ceiling at ss, -20 C, 1.7 V.
     - moderate
     - The followers drive an NMOS pair and latch (case 13).
     - comparator bench at ss_cold and the four crossings with 0.05 and 0.56 V held (tail_margin_mv_least,
       comparator_decisions).
   * - 31
     - A charge of the observing stage that spans the converting pair's unpark at edge 4 moves that
       conversion's code. In the model bench at tt, stage 2 at 15.06 ns read 97 while stage 1 took a photon at
       edge 1 of the same frame, and 96 with that photon moved to edge 40 (extracted core, schematic
       comparator). The model has no coupling between the stages, so it reads 96 either way.
     - minor
     - None yet. The agreement row is met with it (1 LSB), and the linearity bench keeps its photon at edge 1,
       so INL includes it.
     - model bench (model_agreement); linearity bench.
   * - 32
     - The routed CHARGE_REF rises 0.65 to 1.78 ns after CLK over the fast to slow corners, so the reference
       ramp starts late by that much, which is 16 to 45 ps of stage time (up to 0.28 LSB) on every code. The
       transistor benches run the logic with no delay and do not see it. At the slow corner a photon 0.2 ns
       after a falling STOP reads 127.
     - moderate
     - None yet. A tighter output constraint was tried and taken back (doc/design_notes.rst). The ramp must
       start on a path that the comparator's strobes share.
     - gate_level bench (gate_level_codes at slow); open, listed in signoff/pending.
   * - 33
     - A static lead on the held followers, against a lag that builds only once the ramp runs, made code 0
       3.15 LSB wide at tt.
     - serious
     - Lead steered at ramp start; feed carries VREF followers' charging current.
     - bottom_codes rows.
   * - 34
     - Each latch reset lifted the idle preamplifier output 0.5 V above VDDA: 2.42 V on 1.95 V devices at
       ff_hot.
     - serious
     - Smaller latch inputs, clamped outputs, no side reset, keeper output latch.
     - terminal_voltages row; comparator_range bench.
   * - 35
     - With a whole centring unit a settled stage 2 read code 1 down to 15.6 ps at tt and ss_cold, and both
       stages at ff_hot. The code 0 row had no lower bound.
     - serious
     - Half a unit; a lower bound on code 0.
     - bottom_code0_least row.
