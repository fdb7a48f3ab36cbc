Pestac datasheet
================

Pestac converts the time from a photon's EVENT edge to the next falling edge of STOP into a 7-bit code with a
156.25 ps LSB over 20 ns, at 500 k measurements per second, for one SPAD pixel in SKY130. A stage charges a
250 fF MIM capacitor with a constant current for exactly that time and holds the voltage. In the next 2 us
frame a reference ramp forty times slower runs against the held voltage, and the array's Gray count at the
comparator's first decision is banked. Two stages take turns, so one observes while the other converts.

Ports
-----

======================== ========= =====================================================================
port                     direction description
======================== ========= =====================================================================
VDDA, VSSA               supply    1.7 to 1.9 V for the analog blocks, gate drivers and clock buffer
VDDD, VSSD               supply    the same voltage for the conversion logic
IREF                     input     2.5 uA drawn out of the pin
EVENT                    input     SPAD pulse, its rising edge is the photon
STOP                     input     50 MHz stop clock, its falling edge ends the charge
CLK                      input     160 MHz conversion clock
FRAME                    input     one CLK cycle high at each frame start, every 2 us in operation
RST_N                    input     asynchronous reset of the logic, active low
GRAY[6:0]                input     array Gray count, 0 at CLK edge 8 after FRAME, holding 127 from edge 135
CODE1[6:0], CODE2[6:0]   output    Gray code banks of stage 1 and stage 2
HIT1, HIT2               output    high when the bank's stage took an EVENT in its window
======================== ========= =====================================================================

Operating conditions are -20 to 85 C and 1.7 to 1.9 V on both supplies. After power-up, and after IREF returns
from a loss, the bias takes microseconds to settle, because IREF alone charges the long PMOS gates on VBP and on
the comparator's follower bias. Codes taken before then are wrong, with HIT high, and must be discarded.

Timing of a frame
-----------------

A frame is 320 CLK cycles (2 us), counted in CLK rising edges from the one that samples FRAME high. The stage
that observes in frame n converts in frame n+1, and its bank is valid from edge 138 of that frame until the
same edge of the next one.

========== ==================================================== ======================================================
edge       observing stage                                      converting stage and reference
========== ==================================================== ======================================================
0          released from reset, armed                           pair parked, strobe window closed
0 to 319   the first EVENT starts the charge, the next falling
           STOP ends it, later EVENTs are ignored
4                                                               its comparator pair unparks
7                                                               the reference is released and starts to ramp
8 to 135                                                        GRAY counts 0 to 127, the latch is strobed every edge
9 to 136                                                        the first high COMP banks the GRAY of its strobe
137                                                             127 is banked if COMP never rose
138                                                             pair parked, stage and reference held in reset
========== ==================================================== ======================================================

FRAME, RST_N and GRAY must settle within 2.0 ns after a rising CLK, and the banks change within 2.0 ns of
it, at every corner (the flow's constraints). FRAME may come early, at least 139 CLK cycles after the last one. A stage that then observes with less than 16
edges of reset behind it stays in reset until edge 16, and its window opens there. A photon 0.2 ns after a
falling STOP charges until the next one and reads 126. On transistors with the extracted core, code 1 starts at
0.17 to 0.23 ns and ends at 0.26 to 0.35 ns over both stages at tt, ss_cold and ff_hot (the bottom_codes bench),
so a photon 0.2 ns before a falling STOP reads 0 on stage 1 at tt and ff_hot and 1 on stage 2 at ss_cold, and
on the other stage at each corner it lies within 0.02 ns of the end of code 0. Its ideal code, floor(0.2 ns /
LSB), is 1.

Transfer
--------

The ideal code is floor(delay / 156.25 ps), so code 0 and code 127 are each one LSB wide and a delay past
20 ns reads 127. On transistors with the extracted core, code 0 is 1.08 to 1.47 LSB wide over both stages at the
three corners, and codes 1 and 2 are at least 0.48 LSB wide (the bottom_codes bench, which finds each code edge
within 0.02 ns). A charge under about 0.1 ns holds nothing, because the logic's 100 ps edge does not swing the
switch's gate to the bottom, and a charge shorter than about 0.8 ns holds less than the stage's line, so the
held level climbs faster than the line there. The comparator decides about half a count late on purpose, which
puts the end of code 0 at 0.17 to 0.23 ns, clear of the charges that hold nothing.

.. image:: datasheet_transfer.png

Results
-------

Every figure below says where it comes from. Extracted is the whole channel on transistors with the drawn
ramp core's extraction and the rest schematic, with the logic in Icarus through d_cosim. Schematic is the
same channel with the core's schematic. Model is the real-number model fitted from block runs at the same
corner, and the routed logic's figures come from its layout with OpenRCX parasitics.
The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, high R and C) and ff_hot (ff, 1.9 V, 85 C, low R
and C). The margin is the worst distance to the limit over the columns shown.

.. list-table::
   :header-rows: 1
   :widths: 24 13 11 9 10 10 10 9

   * - row
     - limit
     - model
     - schematic, tt
     - extracted, tt
     - extracted, ss_cold
     - extracted, ff_hot
     - margin
   * - largest \|code − delay/LSB\| at 2 and 18 ns
     - ≤ 4 LSB at tt, ≤ 12 at every corner
     -
     - 3.94 LSB
     - 0.33 LSB
     - 0.65 LSB
     - 0.48 LSB
     - 3.67 LSB extracted; schematic 0.06 LSB
   * - full-scale range, stage 1 / stage 2
     - 18.4 to 21.6 ns
     -
     - 19.35 / 19.46 ns
     - 19.88 / 19.92 ns
     - 19.88 / 19.92 ns
     - 20.12 / 20.16 ns
     - 1.44 ns
   * - INL at seven delays, stage 1 / stage 2
     - ≤ 2 LSB
     -
     - 0.46 / 0.29 LSB
     - 0.54 / 0.71 LSB
     - 0.54 / 0.71 LSB
     - 0.75 / 0.71 LSB
     - 1.25 LSB
   * - rms timing noise, estimate from .noise
     - ≤ 40 ps (stretch ≤ 20)
     -
     - 17.3 ps
     - 19.4 ps
     - 20.4 ps
     - 18.6 ps
     - 19.6 ps (stretch: -0.4 ps)
   * - code spread, 30 mismatch samples, stage 1 at 2 / 18 ns; stage 2
     - ≤ 1.5 LSB at tt
     -
     - not run
     - 0.71 / 1.07; 0.58 / 1.05 LSB
     -
     -
     - 0.43 LSB
   * - average analog power at 500 k/s
     - ≤ 160 uW at tt
     -
     - 128.9 uW
     - 129.1 uW
     -
     -
     - 30.9 uW
   * - DNL over all 128 codes, code density
     - ≤ 0.8 LSB
     - 0.363 / 0.402 / 0.434 LSB (tt / ss_cold / ff_hot)
     -
     -
     -
     -
     - 0.366 LSB
   * - model code against channel code, seven delays each stage
     - ≤ 1 LSB at tt
     - 1 LSB
     -
     -
     -
     -
     - 0 LSB
   * - logic bench failures; outputs unknown after reset
     - 0; 0
     - 0; 0
     -
     -
     -
     -
     - met
   * - flow violations; setup and hold slack, slow and fast, 5 % derate
     - 0; ≥ 0 ns
     -
     -
     - 0; 0.577 / 0.128 ns (routed logic)
     -
     -
     - 0.128 ns
   * - routed CHARGE width minus delay; stop aperture centre; code errors near STOP
     - ±20 ps; ±20 ps; 0
     -
     -
     - +23.4 ps; +13.2 ps; 2 (routed logic, worst of slow, typical and fast)
     -
     -
     - width missed by 3.4 ps; 6.8 ps; codes missed
   * - ramp core alone, full-scale range of the stage farther from 20 ns
     - 18.4 to 21.6 ns
     -
     - not run
     - 19.77 ns
     - 19.66 ns
     - 19.92 ns
     - 1.26 ns
   * - width of code 0, wider stage from above and narrower stage from below; narrowest width that codes 1
       and 2 can have
     - ≤ 1.8 LSB, ≥ 0.2 LSB; ≥ 0.2 LSB
     -
     - 1.11, 0.99; 0.48, 0.48 LSB
     - 1.47, 1.23; 0.60, 0.60 LSB
     - 1.32, 1.08; 0.48, 0.59 LSB
     - 1.40, 1.16; 0.72, 0.48 LSB
     - 0.28 LSB
   * - largest terminal voltage of a channel transistor held for 0.5 ns (peak)
     - ≤ 1.95 V
     -
     - not run
     - 1.826 V (1.921 V)
     - 1.723 V (1.856 V)
     - 1.930 V (1.999 V)
     - 0.020 V

The extracted, model, logic, flow and gate-level figures, the core's own range, the code widths and the
terminal voltages are from the run of ``.ci/run`` in a fresh clone of commit 111c768, on the present circuit,
which has half the comparator's earlier centring unit. The schematic column is one run of ``signoff sim
signoff/pestac.toml channel power noise linearity bottom_codes --corner tt --samples 0 --schematic`` on the same
circuit. The code widths come from the bottom_codes bench, whose search finds each code edge within 0.02 ns.
Function and the bottom codes are judged on the extracted core. The schematic core is about 3 % steeper,
because the reference's ratio trim was sized on the extraction, which leaves its function figure 0.06 LSB
inside the limit. Open and listed in the pending list: the gate-level code errors (two photons 0.2 ns after a
falling STOP that read 127 at the slow corner, because the routed CHARGE_REF rises late, design review case
32), the routed CHARGE width at the slow corner, and the stretch noise row at ss_cold.

INL and DNL
-----------

INL is each code's distance from the least-squares line through the seven delays of its stage, in LSB of that
line. The transistor rows use the channel with the drawn and extracted ramp core.

.. image:: datasheet_inl.png

DNL comes from a code-density test of the model, fitted at each corner: 256 photons a code on each stage,
spread uniformly over the fitted range.

.. image:: datasheet_dnl.png

Timing noise
------------

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise figure is an
estimate. Each term is the rms voltage from a .noise run of the block in its state during the charge or the
conversion, integrated over the window in which it reaches the held or reference voltage, and referred to
time through the stage slope. The terms add as a root sum of squares.

.. image:: datasheet_noise.png

Layout
------

The ramp core (both stages, the reference stage, their mirror and the common-centroid capacitor array) is
drawn. The rest of the channel is schematic, with junction areas and estimated wire loads.

.. image:: ramp_core_layout.png

Plots
-----

``make datasheet`` runs the benches that the plots need at the three corners and draws the plots with
``doc/datasheet.py``, which reads the logs of those runs. The plots here were drawn by the same script from
the logs of the CI run of 111c768 (``python3 doc/datasheet.py --run build/signoff/pestac`` in its clone).
``make datasheet`` itself was not run end to end. The layout plot is drawn by ``doc/plot_layout.py``
from ``build/gds/ramp_core.gds``.
