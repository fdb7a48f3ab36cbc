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

The extracted figures come from one run of `.ci/run` in a fresh clone of commit f5c2b08, which runs
`signoff run` on each configuration (the commits after it change documents, the pending list and the linearity
bench's time limit only): the ramp core is drawn and extracted (capacitance only), the rest of the channel is
schematic with junction areas and estimated wire loads, and the logic runs in Icarus through d_cosim. The
schematic column is the same channel with the core's schematic, from `signoff sim signoff/pestac.toml BENCH
--corner tt --schematic` (channel) and the runs named under the table; "not run" marks the rows that were not
simulated on the final schematic. Corners: tt is 1.8 V and 27 C; ss_cold is ss, 1.7 V, -20 C with high
resistors and capacitors; ff_hot is ff, 1.9 V, 85 C with low ones. The noise figure is an estimate from .noise
runs.

| row | limit | schematic, tt | extracted, tt | extracted, ss_cold | extracted, ff_hot | status |
|---|---|---|---|---|---|---|
| function_typ: largest \|code − delay/LSB\| at 2 and 18 ns, both stages | ≤ 4 LSB at tt | 1.94 | 2.07 | | | met |
| function_corners: the same at every corner | ≤ 12 LSB | 1.94 | 2.07 | 0.95 | 2.48 | met |
| fsr_stage1, fsr_stage2: full-scale range | 18.4 to 21.6 ns | not run | not known yet | not known yet | not known yet | see below |
| inl_stage1, inl_stage2: largest residue at seven delays | ≤ 2 LSB | not run | not known yet | not known yet | not known yet | see below |
| timing_noise, estimate from .noise | ≤ 40 ps rms (stretch 20) | 18.2 | 20.4 | 21.3 | 19.7 | met; stretch missed at tt and ss_cold |
| spread_2ns and spread_18ns of each stage: sigma over 30 mismatch samples | ≤ 1.5 LSB at tt | not run | not known yet | | | see below |
| power: VDDA over two frames at 500 k/s | ≤ 160 uW at tt | 125.3 | not known yet | | | see below |
| core_fsr (signoff/ramp_core.toml): the core alone, stage farther from 20 ns | 18.4 to 21.6 ns | 19.27 | 19.98 | not known yet | not known yet | met at tt |
| dnl: largest \|DNL\| of the model's code-density test, fitted at each corner | ≤ 0.8 LSB | | 0.145 (model) | 0.086 (model) | 0.117 (model) | met, see below |
| model_agreement: largest \|model code − channel code\| at seven delays, both stages | ≤ 1 LSB at tt | | 1 (model against extracted) | | | met, no margin |
| logic_bench, logic_reset | logic rows | | | | | not built yet |
| flow_violations, flow_setup_slack, flow_hold_slack | 0 violations, slack ≥ 0 ns | | | | | met, see Logic flow |

"Not known yet" marks the rows whose runs had not ended when this was written: that CI run needs about 90 to
100 minutes (doc/ci_time.rst), and its channel runs at the three corners and its noise runs had ended. The
extracted core_fsr at tt is from `signoff sim signoff/ramp_core.toml core_ramps --corner tt` after the trim was
resized. The schematic power figure is from `signoff sim signoff/pestac.toml power --corner tt` with the
schematic core and the earlier 46 fF trim, up from 79 uW in the first cut because the comparator draws about
70 uA while converting. The core's own 30-sample spread and the comparator's offset sigma, measured alone, are
in doc/error_budget.rst; from them we expect about 0.6 LSB at 2 ns and 1.1 LSB at 18 ns. The first 12 of that
CI run's 30 samples gave sigmas of 0.65 and 1.30 LSB (stage 1, 2 and 18 ns) and 0.58 and 0.79 LSB (stage 2).

The schematic noise figure is from `signoff sim signoff/pestac.toml noise`, run before the core had its layout
key and as the comparator was finished (18.2, 19.2 and 17.4 ps at tt, ss_cold and ff_hot). The schematic core_fsr comes
from `signoff sim signoff/ramp_core.toml core_ramps --schematic` (19.27, 19.21 and 19.35 ns at tt, ss_cold and
ff_hot). The extracted core carries about 29 fF of wiring on each held node against the few fF that the
schematic estimated, which lowers the stage slope from 24.1 to 21.8 uV/ps at tt. The 62 fF ratio trim was sized
on the extracted core, so the schematic now reads about 3 % steep.

The dnl figures are the model's, fitted on the extracted core with the comparator, gate drivers and clock buffer
as schematics, each from one run of `signoff sim signoff/pestac.toml code_density --corner CORNER -j 1` on the
code of commit 172ed26, 10 to 12 CPU-minutes each. The agreement figure is from one run of `signoff sim
signoff/pestac.toml model --corner tt -j 1` on commit 2242837, 50 CPU-minutes: the model reads one code above
the extracted channel at 9.43 ns on both stages and at 17.87 ns on stage 2, and agrees elsewhere. The figures
and the fitted parameters are in `doc/model.rst`.

At 2 and 18 ns the extracted channel reads 12 and 113 (stage 1) and 12 and 114 (stage 2) at tt, against
floor(delay/LSB) of 12 and 115. At ff_hot stage 2 reads 12 at 2 ns against 13, one LSB under the ±0.5 LSB that
the code offset is designed for. The comparator's review found offsets at the ramp start and a slow latch at
the cold, low-supply crossing, and two rows of the crossings configuration miss. These are open and listed in
`signoff/pending` and `doc/design_review.rst`.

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

The whole channel converts on transistors with the drawn and extracted ramp core, and the control logic goes
through the stock OpenROAD flow with no violation and positive slack. The real-number model is fitted at each
corner from the channel's blocks and has its code-density and agreement benches (`doc/model.rst`). Not built
yet: the planted fault that must move the model's DNL, the logic's bench around the model, and the routed
logic's gate-level run. Each of these, each figure not met yet and the comparator's open review
findings stand in `signoff/pending` with their reasons. The design's history is in `doc/design_notes.rst`, the
error budget with the measured spread in `doc/error_budget.rst`, the reviews with the test that covers each
finding in `doc/design_review.rst`, the crossings in `doc/crossings.rst`, and CI's time in `doc/ci_time.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines, which judges every row of the
specification over the corners and 30 mismatch samples. Only a last line of SIGNOFF PASS is signed off. With
items still on the pending list the verdict is SIGNOFF OPEN at best. `.ci/run` runs `signoff run` on the three
configurations in `signoff/`: the channel (`pestac.toml`, with the locked limits), the drawn ramp core
(`ramp_core.toml`, with its own locked limits) and the crossings (`crossings.toml`, limits of the project's
own).

CI aims at 30 minutes and misses that aim while the spread rows need 30 mismatch samples of the whole
channel; `doc/ci_time.rst` has the CPU-minutes of each bench and the runs that measured them.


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
| `make model` | fits the real-number model at typical and runs its code-density test (doc/model.rst) |
| `make model-agreement` | the model against the whole channel at the seven delays of each stage, at typical |
| `make datasheet` | not built yet; fails and says so |

`.ci/run` installs what it needs and runs `make test`.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block: bias, charge stages, cap array, ramp core, comparator, gate driver, clock buffer, channel |
| `layout/` | the script that draws the ramp core with the kit's layers and explicit wires |
| `rtl/` | the conversion control, synthesisable SystemVerilog |
| `flow/` | the OpenROAD flow's configuration, constraints and hooks for the conversion control, its run script and the check of the kept cells |
| `bench_rtl/` | the d_cosim wrapper with the bench Gray counter |
| `model/` | the real-number model of the analog channel and its Icarus bench |
| `benches/` | ngspice decks: channel, linearity, power, block benches, the SPAD model and the photon generator |
| `pestac/` | the measurement code (Gray decoding, crossings, least-squares FSR and INL, code error), the noise estimate, the model's fit and benches, and the reader of the flow's reports |
| `tests/` | pytest tests, the RTL testbench, and the planted faults |
| `signoff/` | the locked limits, the configurations (channel, drawn ramp core, crossings), and the pending list |
| `doc/` | error budget, design review, design notes, the model, CI time, and the scripts that draw the two plots |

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
