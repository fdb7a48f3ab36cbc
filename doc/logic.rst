Logic bench
===========

The conversion control is checked in Icarus against the real-number model, with the bench Gray counter of
``bench_rtl/pestac_bench.sv`` unchanged between them. The bench is ``bench_rtl/pestac_logic_bench.sv``. The
model runs on nominal parameters (ideal ramps of the 156.25 ps LSB, no offset, no droop and a 2 ns decision),
so a photon that charges a stage for a delay d must read code floor(d / 156.25 ps), up to 127. The RTL has no
cell delays here, so nothing in this bench says where the stop flip-flop's aperture sits or how wide the
routed CHARGE is. Those belong to the gate-level run of the routed logic.

Every source is driven as in the channel benches: CLK at 160 MHz with its first rising edge at 1.05 ns, STOP at
50 MHz with its first falling edge at 2.75 ns, and FRAME high for one CLK cycle, centred on edge 0. Photons are
1 ns wide. A plan of 25 frames sets each frame's length, its photons and any reset, and the bench replays the
frame rules on that plan to get the expected value of every output:

- stages take turns, and the first frame after a reset makes stage 1 the observer,
- the observer takes the first photon of its window, which runs from edge 0 (or edge 16, see below) to edge 319,
- the converting stage reads what it took in its last window, or code 0 with HIT low if it took nothing or a
  reset came in between,
- PARK of the converting stage is low from edge 4 to edge 137, RESET_REF is low from edge 7 to edge 137 and
  CHARGE_REF is high from edge 7 to edge 136,
- the converting stage is reset from edge 138, and every output takes its reset value while RST_N is low and
  until the next FRAME.

Checks
------

Each frame gets the same checks, and each counts towards the case of that frame. A conversion counts towards
the case of the frame in which its stage observed.

=============================== ===================================================================================
check                           passes when
=============================== ===================================================================================
edges seen                      the frame was sampled at every edge that it should have, up to a reset or the end
                                of the run
control nets                    PARK1, PARK2, RESET1, RESET2, RESET_REF and CHARGE_REF, sampled 1 ns after every
                                CLK rising edge, match the frame rules at every edge of the frame (one check for
                                each net and frame)
bank held                       the observer's CODE and HIT do not change during the frame
code and HIT                    read 1 ns after edge 137 from the converting stage's bank, equal to the expected
                                code and HIT
CHARGE of the observer          pulses once with the width of the photon's delay (to within 0.5 ps) if it took a
                                photon, and never otherwise
CHARGE of the converting stage  never pulses
reset values                    all 24 outputs at their reset values at every edge from a reset to the next FRAME
=============================== ===================================================================================

The order of PARK against RESET_REF is checked at every edge of those nets instead of frame by frame. A PARK may
fall only while RESET_REF is high, RESET_REF may fall only with exactly one pair unparked and at least three
CLK periods after that pair's PARK fell, and no PARK may rise while CHARGE_REF is high.

Cases
-----

====================================== ========== ====================================================================
case                                   frames     what the frames do
====================================== ========== ====================================================================
normal frames                          0 to 3,    delays of 12.5, 64.5, 115.5 and 2.5 LSB on alternate stages, one at
                                       12, 23, 24 edge 1 and one at edge 300; a photon 3 ns after edge 318, the last
                                                  one that a window takes
frame after full scale                 4 to 6     127.5 LSB, then 0.5 LSB on the other stage, then a photon 10.5 LSB
                                                  ahead of a STOP fall that the bench leaves out, so the stage charges
                                                  for 138.5 LSB, no decision ends the conversion and code 127 is banked
                                                  at edge 137
frame with no photon                   7, 8       no photon, then one 2 ns after edge 319, when the window has closed
two photons in one window              9          40.5 LSB at edge 60, a second photon 3 ns later inside that charge,
                                                  and a third at edge 200
photon beside a falling STOP           10, 11     0.2 ns after a falling STOP (code 126) and 0.2 ns before one (code 1)
FRAME arriving early                   13 to 18   frames of 100, 320, 138, 153 and 154 edges, with photons that start
                                                  after edge 16 and photons inside the held reset
reset in mid-frame                     19 to 22   RST_N low for 100 ns at edge 200, after a conversion, with a photon
                                                  taken before the reset and one after it, and at edge 30 in the middle
                                                  of a conversion, with a photon after it
PARK against RESET_REF                 all        the order rule above, at every PARK and RESET_REF edge
====================================== ========== ====================================================================

Frame 12 gives stage 1 a held voltage (44.5 LSB) for the early FRAME of frame 13 to cut short, so its bank
is not read.

Reset test
----------

RST_N is high for the first 10 ns, so every flip-flop starts unknown, and falls at 10 ns for 10.05 ns. From
the first falling edge on, each of the 24 output bits (CHARGE1, CHARGE2, CHARGE_REF, RESET1, RESET2, RESET_REF,
PARK1, PARK2, CODE1, CODE2, HIT1 and HIT2) is looked at 1 ps after every CLK edge, every change of RST_N and
every change of an output, to the end of the run. Every bit that is ever X or Z is printed once and counted
in ``reset_unknowns``. The two resets in mid-frame fall under the same watch.

Early FRAME
-----------

A stage is reset from edge 138 of its conversion to edge 0 of the next frame, where it starts to observe. A
FRAME before edge 138 used to hand the converting stage its window with no reset at all, so its start and
finish flip-flops stayed set, the new photon was lost, and the old voltage was converted with HIT high. The
control now looks at the edge count when FRAME arrives. If the ending frame gave the new observer less than
16 edges of reset (any FRAME before edge 154), its reset is held to edge 16 of the new frame and its window
opens there. Sixteen edges are 100 ns, about twelve time constants of Cs through its reset switch. Photons in
the first 16 edges of such a frame are not taken. Frames of 154 edges or more, and so the channel bench's
160-edge frames, behave as before.

A conversion that an early FRAME cuts short keeps whatever code it had banked by then, and its HIT keeps the
value of the stage's previous conversion. The bench reads no bank in such a frame.

Running it
----------

``make logic`` runs the bench into ``build/logic``. In sign-off it is the command bench ``logic``
(``python3 -m pestac.logic``), which writes the nominal parameters, builds the bench with iverilog, runs it with
vvp and reads its log. A build or run that fails, a line it cannot read, a missing case, a case with no checks,
or counts that disagree with the printed failures make the bench fail without figures. It prints ``checks``,
``failures`` and ``reset_unknowns``, and the last two are the logic rows.

Results
-------

All figures are from the RTL with the real-number model. ``signoff sim signoff/pestac.toml logic --corner tt
-j 1 --out build/sim/logic`` on the mended control gave:

====================================== ======== ========
case                                   checks   failed
====================================== ======== ========
normal frames                          82       0
frame after full scale                 36       0
frame with no photon                   24       0
two photons in one window              12       0
photon beside a falling STOP           24       0
FRAME arriving early                   72       0
reset in mid-frame                     49       0
PARK against RESET_REF                 74       0
total (``failures``)                   373      0
====================================== ======== ========

``reset_unknowns`` was 0. The control from before the mend (commit 2b075df), compiled into the same bench with
iverilog and run with vvp, failed nine checks, all in FRAME arriving early. Stage 1 read code 44 (the
voltage left by frame 12) for the 50.5 LSB photon of frame 14, and code 44 with HIT high for frame 16, whose
only photon came inside the held reset. That log is ``tests/cases/logic/early_frame_unmended.log``.

The planted fault ``park_with_ramp_release`` sets PARK_LOW to edge 7, so the converting pair unparks on the
edge that releases RESET_REF. The same ``signoff sim`` command in a copy of the tree with the patch applied
gave 75 failures (50 of them in PARK against RESET_REF) and 0 unknown outputs, so logic_bench was missed. The
whole ``signoff run`` with its fault check was not run here.

With the mend, ``make flow`` still routes the control with 0 violations, a worst setup slack of 0.337 ns and a
worst hold slack of 0.140 ns over the slow and fast corners. These are OpenSTA's figures on the routed layout
with OpenRCX parasitics.

The channel bench was run once on the mended control, with
``signoff sim signoff/pestac.toml channel --corner tt --samples 0 -j 1 --out build/sim/logic-channel``
(extracted ramp core, schematic comparator, gate drivers and clock buffer, the logic in d_cosim). It read codes
13 and 115 on stage 1 and 12 and 115 on stage 2 at 1.98 and 17.98 ns, with code_error_lsb at 0.672.
