Gate-level run of the conversion control
========================================

CHARGE is the one output of the logic whose timing reaches the codes, and zero-delay RTL cannot show it. Its
rising edge must follow the photon's EVENT and its falling edge the falling STOP by the same delay, and a
photon close to a falling STOP must land on the right side of it.

Stop timing
-----------

The first armed EVENT sets a photon flip-flop, and a replica of that flip-flop rises at every falling STOP.
Both are clocked through matched lines of four buffers, the replica's behind one inverter, so STOP's falling
edge arrives as a rising one just as EVENT's does. The stop flip-flop of each stage samples the photon
flip-flop on the replica's edge. Because the mark and the replica's clock edge come out of identical
flip-flops, the point where the stop flip-flop decides stays next to the falling STOP at every corner. The
rising STOP clears the replica through a second flip-flop (rearm), which the replica's low output clears in
turn.

CHARGE rises when the start flip-flop, clocked by the photon flip-flop, goes high, and falls when the stop
flip-flop goes high, so each edge of CHARGE has passed two flip-flops and a line. For example, a photon
0.2 ns before a falling STOP sets the photon flip-flop in time for that STOP, and CHARGE is high for about
0.2 ns. A photon 0.2 ns after it comes too late for that STOP, so CHARGE stays high until the next one,
19.8 ns later.

The flow keeps these parts as they were synthesized (``flow/keep.tcl``, checked by ``flow/check_kept.py``):

=========================== ====================================== ===================================
part                        kit cells                              why this cell
=========================== ====================================== ===================================
EVENT and STOP lines        four buf_2 each                        match each other
STOP inverter               clkinvlp_2                             places the stop aperture on STOP
photon flip-flops, replica  dfrtp_4                                clock-to-Q follows the net length less
photon and replica loads    buf_2, replica buf_4                   same loads on photon and replica
CHARGE gate                 buf_2 (START), inv_2 (FINISH),         matches the two edges of CHARGE
                            nand2_1, inv_1 driving the pin
start, stop and rearm       dfrtp_1, dfrtn_1 (rearm)               as synthesized
=========================== ====================================== ===================================

The cell sizes were chosen with OpenSTA on the routed design, by swapping cells at the slow, typical and
fast corners, and then confirmed by a new run of the flow and the gate-level run below.

The run
-------

``python3 -m pestac.gate_level RUN`` takes a finished run of ``flow/run_flow.py``. For each corner it reads
the final netlist and its extracted parasitics into OpenSTA with the kit's Liberty (slow
ss_100C_1v60, typical tt_025C_1v80, fast ff_n40C_1v95), writes an SDF without derate, and reports the setup
and hold checks of both stop flip-flops against a photon mark launched with the falling STOP
(``flow/gate_level.tcl`` and ``flow/gate_level.sdc``). Icarus then runs the netlist with the kit's Verilog
models and that SDF, in ``bench_rtl/pestac_gate_level_bench.sv``, around the real-number model with nominal
parameters (``pestac.nominal``: ideal ramps of the specification's LSB, no offset, 2 ns decision delay).

Every delay runs twice, once on each stage:

- seven delays over the range, (6.5 + 18·k) LSB for k = 0 to 6, which give CHARGE width minus the
  EVENT-to-STOP delay,
- 0.05, 0.1, 0.2 and 0.3 ns before a falling STOP, which must read codes 0, 0, 1 and 1 or 2,
- 0.1, 0.2 and 0.3 ns after a falling STOP (19.9, 19.8 and 19.7 ns), which must read 127, 126 and 125 or
  126.

A code must be one that its delay can give with the routed logic's 20 ps share either way, and its HIT must
be set. Times are taken at the logic's pins. The bench drives EVENT, STOP and FRAME with steps, so the delay
that OpenSTA gives from an input port, which is that of the buf_2 standing in for the source, is left out of
the SDF for Icarus.

The aperture's centre is the mean of the photon times at which the setup and the hold check start to fail,
counted from the falling STOP at the pins. It must lie within 20 ps of the falling STOP at the slow and fast
corners, as the specification requires.

Results
-------

``make gate-level`` runs ``signoff sim signoff/pestac.toml gate_level --corner tt -j 1 --out
build/sim/gate-level``, which runs the flow and then the gate-level run, and records the result in
``results/gate-level.md``. The figures below come from the routed logic of the present RTL and flow
configuration (pins on the top and bottom edges), from ``python3 -m pestac.gate_level`` on two runs of
``flow/run_flow.py``, which gave identical netlists and identical figures. They are on the routed layout
with its extracted parasitics, with the real-number model on the analog side.

======== ========================== ============================== =================================
corner   CHARGE width − delay (ps)  aperture centre, stage 1 / 2   codes near a falling STOP
======== ========================== ============================== =================================
slow     +9.9 to +23.4              +13.2 / +6.3 ps                19.8 ns reads 127 on both stages
typical  +2.9 to +15.4              +12.7 / +9.1 ps                all as expected
fast     −0.1 to +7.4               +12.3 / +10.1 ps               all as expected
======== ========================== ============================== =================================

The bench prints charge_width_error_ps = 23.38, aperture_centre_ps = 13.20 and code_errors = 2. The
aperture row is met, and the other two miss at the slow corner and are open in ``signoff/pending``. The
19.8 ns photons read 127 because the routed CHARGE_REF rises 1.80 ns after CLK at the slow corner (0.97 ns
typical, 0.64 ns fast), which starts the reference ramp late by 45 ps of stage time (design review case 32).
The width error moves with placement. An earlier placement of the same RTL, with pins on all four edges,
read +9.9 to +12.4 ps at slow, and the placement of the first cut of this structure read −16.1 to −10.6 ps.
The flow run gave no violations and a worst slack of 0.577 ns (setup) and 0.128 ns (hold) over the slow and
fast corners with the 5 % derate.

Limits of the run
-----------------

Icarus has no timing checks and takes D at the clock edge, where the kit's flip-flop decides at the centre
of its setup-hold window, 27 ps (fast) to 107 ps (slow) earlier. Icarus also leaves the SDF's wire
delays into D unused. The run therefore puts a buffer before each stop flip-flop's D in its copy of the
netlist, whose SDF delay is that centre, taken from the SDF's own checks. Without it a photon 0.1 ns after
the falling STOP read code 0 at the slow corner.

OpenSTA writes the flip-flops' reset-to-Q arcs into the SDF as zero, so resets act at once in Icarus. This
only shortens the replica's clear and plays no part in the measured paths.

The STOP pin loads its source with 4.5 fF (clkinvlp_2) and the EVENT pin with 1.7 fF (buf_2), plus their
wires. A source that is weak enough for this to matter moves the falling STOP at the pin, which the run
does not include.

FRAME rises 1 ns after a rising CLK in this bench, within the 2 ns that ``flow/constraint.sdc`` gives the
clocked inputs. The channel benches change FRAME half a CLK period (3.125 ns) after CLK. In a first version
of this bench with that timing, the routed logic at the slow corner took FRAME at the edge counter but not
at the stage resets, and both stages stayed in reset. Constraining FRAME to 3.2 ns in the flow left the code
banks 0.1 ns short of setup at the slow corner.

The run covers the logic only. The gate drivers, the channel's pins and the ramp are the subject of the
channel benches, and the model here has nominal parameters, not fitted ones.
