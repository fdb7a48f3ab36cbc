Design review
=============

The plan was read before any design work, with the specification alone, by readings that had no part in
writing it. Each reading worked concrete cases through the plan (headroom, range, the logic's sequences, the
benches' run time) and reported only faults that it could show with a failing case. The plan was fixed, and no
limit was eased. A second reading of the plan later added the cases 11 and 12, again by reading alone.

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
     - channel bench at 2 ns; the dnl row (code density of the model) is not built yet.
   * - 6
     - A photon within clock-to-Q plus setup of a falling STOP missed that edge and charged for 20 ns more,
       which zero-delay RTL cannot show.
     - serious
     - The stop flip-flop samples an undelayed photon mark on a delayed STOP, and CHARGE rises on an equally
       delayed EVENT.
     - not yet covered: the gate-level run of the routed logic (0.05, 0.1 and 0.3 ns) needs the flow.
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
     - The excess of the STOP delay over clock-to-Q plus setup is held between 0 and 78 ps at every corner by a
       replica flip-flop, and the gate-level run adds 19.7 to 19.9 ns with a 20 ns STOP.
     - not yet covered: the rule is in the description of the control logic; the gate-level run needs the flow.
   * - 12
     - CHARGE rises and falls through different cells and wires of the routed logic. A falling path 0.3 ns
       faster at ss makes every charge 0.3 ns short, so code 0 is 2.9 LSB wide, yet the DNL row (model on
       RTL) and the gate-level run (short delays only) still pass.
     - serious
     - Both paths are built from matched cells that the flow keeps, and the gate-level run measures CHARGE
       width minus delay at slow, typical and fast corners against the 78 ps offset budget.
     - not yet covered: needs the routed logic and its gate-level run.
