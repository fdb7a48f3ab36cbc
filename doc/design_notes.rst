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
