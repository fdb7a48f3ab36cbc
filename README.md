# Pestac

Pestac is a time-to-amplitude converter channel for one SPAD pixel, in SKY130. A photon's EVENT edge starts a
constant current into a MIM capacitor and the next falling edge of STOP ends it, so the held voltage is
proportional to the delay. In the next 2 us frame a reference ramp forty times slower runs against it while a
160 MHz Gray count is strobed into a bank, which turns 0 to 20 ns into a 7-bit code with a 156.25 ps LSB, at
500 k measurements per second. Two charging stages take turns, so one observes while the other converts.

The charge switch is the design's technique, from section II of "A 32x32-Pixel Array with In-Pixel Photon
Counting and Arrival Time Measurement in the Analog Domain" (see References): the cascoded PMOS source always
conducts, and three transistors (Mp1 onto Cs, Mp2 onto a dump node held by an IbiasN sink, and Mp3, a
half-size dummy) steer it, so the source's drain node sits at the same voltage in both states and only Mp1's
channel charge reaches Cs.

## Block diagram

```
  IREF ──► bias ──VBP,VBC,VBN──┬──► stage 1   10·I on Cs  ─────VO1──┐
  (bench)                      ├──► stage 2   10·I on Cs  ─────VO2──┼──► comparator ──COMP──┐
                               └──► ref stage  I on 4·Cs  ────VREF──┘   (followers, two     │
            └──────────── ramp core (drawn) ────────────────┘           NMOS pairs, latch)  │
                   ▲ charge, reset                          ▲ strobe, WINDOW, PARK1, PARK2  ▼
                 gate drivers ◄──────────── conversion control (SystemVerilog, VDDD) ◄────────
  EVENT, STOP, CLK, FRAME, RST_N, GRAY[6:0] ──►                   ──► CODE1[6:0], CODE2[6:0], HIT1, HIT2
```

## Results

The extracted figures come from one run of `.ci/run` in a fresh clone of commit 0b6b498, which runs `signoff
run` on each configuration (the commits after it change documents only): the ramp core is drawn and extracted
(capacitance only), the rest of the channel is schematic with junction areas and estimated wire loads, and the
logic runs in Icarus through d_cosim. The function figures at the three corners are from `signoff sim
signoff/pestac.toml channel --corner tt,ss_cold,ff_hot --samples 0` on the same tree, and CI's own channel runs
at tt gave the same 0.67 LSB. The table has no schematic column, because the schematic was not run again on this design. Corners: tt is 1.8 V and 27 C;
ss_cold is ss, 1.7 V, -20 C with high resistors and capacitors; ff_hot is ff, 1.9 V, 85 C with low ones. The
noise figure is an estimate from .noise runs.

| row | limit | extracted, tt | extracted, ss_cold | extracted, ff_hot | status |
|---|---|---|---|---|---|
| function_typ: largest \|code − delay/LSB\| at 2 and 18 ns, both stages | ≤ 4 LSB at tt | 0.67 | | | met |
| function_corners: the same at every corner | ≤ 12 LSB | 0.67 | 0.65 | 1.49 | met |
| fsr_stage1, fsr_stage2: full-scale range | 18.4 to 21.6 ns | 19.88 / 19.92 | 19.77 / 19.81 | 20.20 / 20.24 | met |
| inl_stage1, inl_stage2: largest residue at seven delays | ≤ 2 LSB | 0.54 / 0.71 | 0.44 / 0.64 | 0.47 / 1.14 | met |
| timing_noise, estimate from .noise | ≤ 40 ps rms (stretch 20) | 19.62 | 20.62 | 18.73 | met; stretch missed at ss_cold |
| spread_2ns and spread_18ns, stage 1 and stage 2: sigma over 30 mismatch samples | ≤ 1.5 LSB at tt | 0.50, 1.13 / 0.72, 1.16 | | | met |
| power: VDDA over two frames at 500 k/s | ≤ 160 uW at tt | 128.6 | | | met |
| core_fsr (signoff/ramp_core.toml): the core alone, stage farther from 20 ns | 18.4 to 21.6 ns | 19.75 | 19.64 | 19.90 | met |
| dnl, model_agreement | model rows | | | | not built yet |
| logic_bench, logic_reset | logic rows | | | | not built yet |
| flow_violations, flow_setup_slack, flow_hold_slack | 0 violations, slack ≥ 0 ns | | | | met, see Logic flow |

The channel reads 13 and 115 (stage 1) and 12 and 115 (stage 2) at tt for 1.98 and 17.98 ns, against
floor(delay/LSB) of 12 and 115, 11 and 114 on both stages at ss_cold (1.71 and 17.71 ns, floor 10 and 113)
and 13 and 114 on both at ff_hot (2.04 and 18.04 ns, floor 13 and 115). The comparator's lead is set so that
the code at 2 ns sits in the middle of its window at tt, and the ratio trim (72 fF) was sized again from the
channel's own crossings, which put its gain about 1 % under what the core alone showed (doc/design_notes.rst).
The comparator's offset sigma, measured alone over 30 samples at tt, is 1.35 and 1.19 mV on the two stage
paths (`make comparator-offset`, schematic). The comparator bench reads its decision 3 to 5 mV late against
unloaded copies of Cs and 4·Cs, the rest of the channel about one LSB early, and that split, the reference
followers' lag and three rows of the crossings configuration are open in `signoff/pending`.

![Channel bench at tt](doc/channel_tt.png)

The plot is the first cut's channel bench at tt, with the earlier comparator, and has not been drawn again for
this design. `doc/plot_channel.py` draws it from a channel run's `channel_analog.dat`, which the channel bench
writes again.

## Layout

![Ramp core layout](doc/ramp_core_layout.png)

`make core` draws the ramp core with `layout/ramp_core.py`, and `signoff/ramp_core.toml` checks it: zero DRC
errors in KLayout's deck and Magic's full rules, an LVS match with netgen, and core_fsr on its extraction. The
core is 159.56 by 92.20 um, 14,711 um² (signoff's `ramp_core.area_um2`). The bias with its two 0.8 pF
decoupling capacitors takes about 2,700 um² of it, about 18 %, and could be shared by a pixel array, which
leaves about 12,000 um² for each pixel's stages and capacitor array. The noise bench shows what the decoupling
buys: at tt, 12.8 pF on VBP gave 19.0 ps, 0.8 pF 19.3 ps and none 19.4 ps (schematic), because the source
gates already put about 9 pF on VBP. The planted layout fault (one source unit of stage 1 wired to stage 2) is
caught by LVS.

## Logic flow

The conversion control goes through the stock OpenROAD flow scripts for sky130hd. `flow/run_flow.py RUN`
runs synthesis through routing and the kit's KLayout DRC into the folder RUN under `build/flow`, then checks
that the delay lines and CHARGE flip-flops came through as synthesized. `python3 -m pestac.flow_report RUN`
reads the flow's reports and prints the three figures. The `flow` bench in `signoff/pestac.toml` runs both.

The flow repairs and times the design at two Liberty corners, ss at 100 C and 1.60 V and ff at -40 C and
1.95 V, which bracket the 1.7 to 1.9 V supply and the -20 to 85 C range. The constraints in
`flow/constraint.sdc` give CLK its 6.25 ns period and a 5 % derate on cell and net delays, early and late.
FRAME, RST_N, COMP and GRAY arrive up to 2.0 ns after CLK and the banked outputs leave within 2.0 ns of it.
EVENT and STOP clock their flip-flops through the delay lines, so they are clocks too, asynchronous to CLK and
to each other, and only CLK gets a clock tree. CHARGE1 and CHARGE2 have no output delay, because their width
against the EVENT-to-STOP delay is the gate-level run's to judge. Hold is repaired with a 0.1 ns margin. The
final timing is OpenSTA on the routed design with parasitics from OpenRCX, whose one rule set serves both
corners.

Each delay line stage is one sky130_fd_sc_hd__buf_2, because the RTL stage is a plain wire. The 16 buffers,
the nets that they drive and the six flip-flops that mark the photon, start CHARGE and end it are marked
dont_touch from synthesis on. `flow/check_kept.py` compares the final netlist with the synthesized one:
each kept cell, its cell type, and every kept pin that a line's nets reach.

| figure | limit | slow | fast | reported |
|---|---|---|---|---|
| violations: router DRC, antennas, KLayout DRC, slew, capacitance and fanout | 0 | | | 0 |
| setup_slack_ns | ≥ 0 | 0.2478 (into charge_ref) | 3.1945 | 0.2478 |
| hold_slack_ns | ≥ 0 | 0.4007 | 0.1324 (RST_N removal at edge_count) | 0.1324 |

These come from `signoff sim signoff/pestac.toml flow --corner tt -j 1 --out build/sim/h3-flow`, which took
4.4 to 4.6 minutes of wall time and 5.9 to 6.2 CPU-minutes with two OpenROAD threads in two runs. `make flow`
and a plain run of `flow/run_flow.py` gave the same figures.

The stop flip-flop's aperture is not yet where it should be. OpenSTA on the routed netlist, without derate,
puts the last photon that still ends at a falling STOP 0.39 ns before that edge at the slow corner and
0.09 ns before it at the fast one, because the stop line (0.86 ns at the slow corner) is shorter than the
photon flip-flop's clock-to-Q plus the stop flip-flop's setup time (1.18 ns). The replica flip-flop that
is to fix this is still open in `signoff/pending` (photon_after_stop).

## Status

The whole channel converts on transistors with the drawn and extracted ramp core, every transistor row of the
specification is met at tt, ss_cold and ff_hot and over 30 mismatch samples (the stretch noise row, which
gates nothing, reads 20.6 ps at ss_cold against 20), and the control logic goes
through the stock OpenROAD flow with no violation and positive slack. Still open, each in `signoff/pending`
with its figure: the real-number model with its code-density and agreement benches, the logic's bench around
the model, the routed logic's gate-level run, the datasheet, the comparator's error at the decision (design
review case 20), three rows of the crossings configuration, and CI's time. The design's history is in
`doc/design_notes.rst`, the error budget with the measured spread in `doc/error_budget.rst`, the reviews with
the test that covers each finding in `doc/design_review.rst`, the crossings in `doc/crossings.rst`, and CI's
time in `doc/ci_time.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines, which judges every row of the
specification over the corners and 30 mismatch samples. Only a last line of SIGNOFF PASS is signed off. With
items still on the pending list the verdict is SIGNOFF OPEN at best. `.ci/run` runs `signoff run` on the three
configurations in `signoff/`: the channel (`pestac.toml`, with the locked limits), the drawn ramp core
(`ramp_core.toml`, with its own locked limits) and the crossings (`crossings.toml`, limits of the project's
own).

CI aims at 30 minutes and misses that aim while the spread rows need 30 mismatch samples of the whole
channel, and it also misses the 60-minute target; `doc/ci_time.rst` has where the time goes, the CPU-minutes
of each bench and the runs that measured them.


## Use

Requirements: ngspice 45 with d_cosim, Icarus Verilog 13, signoff, Magic and netgen (used by signoff for DRC, LVS and extraction), KLayout's Python module in `$PYTHON_EXE`, the sky130A kit in `$PDK_ROOT`, the OpenROAD flow scripts in `$FLOW_HOME` with OpenROAD, Yosys (with its built-in `read_slang`) and KLayout, and Python 3
with the packages in `requirements.txt`.

| command | what it does |
|---|---|
| `make typ` | the whole channel at typical, printing the codes of its delays |
| `make test` | the Python and RTL tests, then `signoff run` on each configuration in `signoff/` |
| `make corners` | channel, linearity and noise benches at the three corners |
| `make mc` | the channel bench over 30 mismatch samples at typical |
| `make stages-corners`, `make comparator-corners`, `make gate_driver-corners` | the block benches |
| `make core` | draws the ramp core into `build/gds/ramp_core.gds` (`layout/ramp_core.py`) |
| `make crossings` | the block benches at the four crossings of `signoff/crossings.toml` |
| `make flow` | the control logic through the stock OpenROAD flow into `build/flow/make`, then its three figures |
| `make model`, `make datasheet` | not built yet; each fails and says so |

`.ci/run` installs what it needs and runs `make test`.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block: bias, charge stages, cap array, ramp core, comparator, gate driver, clock buffer, channel |
| `layout/` | the script that draws the ramp core with the kit's layers and explicit wires |
| `rtl/` | the conversion control, synthesisable SystemVerilog |
| `flow/` | the OpenROAD flow's configuration, constraints and hooks for the conversion control, its run script and the check of the kept cells |
| `bench_rtl/` | the d_cosim wrapper with the bench Gray counter |
| `benches/` | ngspice decks: channel, linearity, power, block benches, the SPAD model and the photon generator |
| `pestac/` | the measurement code (Gray decoding, crossings, least-squares FSR and INL, code error), the noise estimate, and the reader of the flow's reports |
| `tests/` | pytest tests, the RTL testbench, and the planted faults |
| `signoff/` | the locked limits, the configurations (channel, drawn ramp core, crossings), and the pending list |
| `doc/` | error budget, design review, design notes, CI time, and the scripts that draw the two plots |

## Ports

| port | direction | description |
|---|---|---|
| VDDA, VSSA | supply | 1.7 to 1.9 V for the analog blocks, gate drivers and clock buffer |
| VDDD, VSSD | supply | the same voltage for the conversion logic |
| IREF | input | 2.5 uA drawn out of the pin |
| EVENT | input | SPAD pulse, rising edge is the photon |
| STOP | input | 50 MHz stop clock, its falling edge ends the charge |
| CLK | input | 160 MHz conversion clock |
| FRAME | input | one CLK cycle high at each frame start, every 2 us in operation (at least 139 CLK cycles apart) |
| RST_N | input | asynchronous reset of the logic, active low |
| GRAY[6:0] | input | array-level Gray count, 0 at CLK edge 8 after FRAME, holding 127 from edge 135 |
| CODE1[6:0], CODE2[6:0] | output | Gray code banks of stage 1 and stage 2 |
| HIT1, HIT2 | output | high when the bank's stage saw an EVENT in its window |

## References

- D. Stoppa, F. Borghetti, J. Richardson, R. Walker, L. Grant, R. K. Henderson, M. Gersbach, E. Charbon,
  "A 32x32-Pixel Array with In-Pixel Photon Counting and Arrival Time Measurement in the Analog Domain",
  ESSCIRC 2009.
- K. Buckbee, N. A. W. Dutton, R. K. Henderson, "An Indirect Time-of-Flight SPAD Pixel with Dynamic Comparator
  re-use for a Single-Slope ADC", IEEE Solid-State Circuits Letters, vol. 5, 2022.
