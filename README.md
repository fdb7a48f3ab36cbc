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

The comparator reads each held node through a PMOS follower and VREF through four, into two steered NMOS
preamplifier pairs and a strobed latch. Two currents switch at the edge that starts the reference's current,
so the lag of the reference path builds up and is cancelled together from the first strobe on: a feed takes
over the charging of the reference followers' outputs, and a small lead moves from the held side's load to the
reference side's. Clamps under VDDA on the preamplifier's outputs, a latch that resets only its decide nodes and
an output latch without stacked devices keep every terminal pair of the comparator inside the 1.8 V devices'
1.95 V in the whole channel (terminal_voltages at ff_hot: 1.91 V held over 0.5 ns, 1.944 V at its peak),
against 2.42 V before them.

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

The datasheet (`doc/datasheet.rst`) has the ports, the timing of a frame, the transfer curve and every figure
with its margin. The table sets the model, the schematic and the extracted layout side by side. Extracted
means the whole channel on transistors with the drawn ramp core's extraction (capacitance only), the rest
schematic with junction areas and estimated wire loads, and the logic in Icarus through d_cosim. Schematic is
the same channel with the core's schematic. Corners: tt is 1.8 V and 27 C, ss_cold is ss, 1.7 V, -20 C with
high resistors and capacitors, and ff_hot is ff, 1.9 V, 85 C with low ones. The noise figure is an estimate
from .noise runs.

| row | limit | model | schematic, tt | extracted, tt | extracted, ss_cold | extracted, ff_hot | status |
|---|---|---|---|---|---|---|---|
| function_typ, function_corners: largest \|code − delay/LSB\| at 2 and 18 ns | ≤ 4 LSB at tt, ≤ 12 | | 3.94 | 0.33 | 0.65 | 0.48 | met |
| fsr_stage1, fsr_stage2: full-scale range (ns) | 18.4 to 21.6 | | 19.35 / 19.46 | 19.88 / 19.92 | 19.88 / 19.92 | 20.12 / 20.16 | met |
| inl_stage1, inl_stage2: largest residue at seven delays (LSB) | ≤ 2 | | 0.46 / 0.29 | 0.54 / 0.71 | 0.54 / 0.71 | 0.75 / 0.71 | met |
| timing_noise: estimate from .noise (ps rms) | ≤ 40 (stretch 20) | | 17.34 | 19.44 | 20.42 | 18.58 | met; stretch missed at ss_cold |
| spread at 2 and 18 ns, stage 1; stage 2: sigma of 30 samples (LSB) | ≤ 1.5 at tt | | not run | 0.71, 1.07; 0.58, 1.05 | | | met |
| power: VDDA at 500 k/s (uW) | ≤ 160 at tt | | 128.9 | 129.1 | | | met |
| dnl: largest \|DNL\| of the model's code-density test (LSB) | ≤ 0.8 | 0.363 / 0.402 / 0.434 | | | | | met |
| model_agreement: largest \|model − channel\| at seven delays (LSB) | ≤ 1 at tt | 1 (against extracted) | | | | | met, no margin |
| logic_bench, logic_reset: failures, unknown outputs | 0, 0 | 0, 0 | | | | | met |
| flow: violations, setup and hold slack (ns) | 0, ≥ 0 | | | 0, 0.577, 0.128 (routed) | | | met |
| gate_level: CHARGE width − delay, aperture centre (ps), code errors | ±20, ±20, 0 | | | +23.4, +13.2, 2 (routed) | | | width and codes open |
| core_fsr: the core alone, stage farther from 20 ns (ns) | 18.4 to 21.6 | | not run | 19.77 | 19.66 | 19.92 | met |
| bottom_code0: width of code 0, wider stage, from above (LSB) | ≤ 1.8 | | 1.11 | 1.47 | 1.32 | 1.40 | met |
| bottom_code0_least: width of code 0, narrower stage, from below (LSB) | ≥ 0.2 | | 0.99 | 1.23 | 1.08 | 1.16 | met |
| bottom_code1, bottom_code2: narrowest width that codes 1 and 2 can have (LSB) | ≥ 0.2 | | 0.48, 0.48 | 0.60, 0.60 | 0.48, 0.59 | 0.72, 0.48 | met |
| terminal_voltage: largest terminal pair of a channel transistor held for 0.5 ns (V) | ≤ 1.95 | | not run | 1.826 | 1.723 | 1.930 | met |

The extracted, model, logic, flow and gate-level figures and core_fsr are from a run of `.ci/run` in a fresh
clone of commit 111c768 (102 minutes, every planted fault caught), on the present circuit, whose comparator
has half its earlier centring unit, and the schematic column is one run of `signoff sim signoff/pestac.toml
channel power noise linearity bottom_codes --corner tt --samples 0 --schematic` on the same circuit.
`doc/model.rst` has the codes behind the model agreement. The gate-level figures are the worst of the slow,
typical and fast corners, and the flow's the worst of slow and fast with a 5 % derate. The terminal_voltage
row is the project's own, in `signoff/pestac.toml`: over a whole-channel run
from the first FRAME on, it takes for each terminal pair of each transistor the largest level held for 0.5 ns,
so that switching overshoots at the gate drivers' and the clock buffer's outputs do not count, and it prints
the peak beside it. The bottom_codes rows are the project's own too. In settled frames, 2 us or more into
the run, the bench searches the delays at which each stage's code leaves 0, 1 and 2 to within 0.02 ns, with one
probe of each stage under 0.2 LSB, so code 0's width is bounded from above and from below and the widths of
codes 1 and 2 from below.

In that CI run the channel bench's 1.98 ns photon reads 13 and its 17.98 ns photon 115 on both stages at tt,
against delay/LSB of 12.67 and 115.07, so 2 ns reads one code over floor(delay/LSB). The schematic core is
about 3 % steeper than the extracted one, because the ratio trim was sized on the extraction, so its codes read
high (13 and 14 at 1.98 ns, 119 at 17.98 ns) and its code error of 3.94 LSB is just inside the 4 LSB of
function_typ, which CI judges on the extracted core.

![Channel bench at tt](doc/channel_tt.png)

The plot shows the held nodes, the reference ramp and COMP of one channel run at tt on the extracted core
(`doc/plot_channel.py`, from the `channel_analog.dat` that the channel bench writes).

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

## Logic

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
against the EVENT-to-STOP delay is the gate-level run's to judge. Setup is repaired with a 0.3 ns margin and hold with 0.1 ns. The
final timing is OpenSTA on the routed design with parasitics from OpenRCX, whose one rule set serves both
corners.

The delay lines (four buf_2 each), the STOP inverter, the photon and replica flip-flops with their loads, the
start and stop flip-flops and the CHARGE gates are marked dont_touch from synthesis on (the cell list is in
`doc/gate_level.rst`). `flow/check_kept.py` compares the final netlist with the synthesized one: each kept
cell, its cell type, and every kept pin that a line's nets reach.

The flow meets its rows with no violation, 0.577 ns of setup slack and 0.128 ns of hold slack (two runs of
`flow/run_flow.py`, identical netlists). All pins sit on the top and bottom edges, because pins on met3 at
the side edges left the detailed router with spacing errors beside the power rails in some runs.

The stop timing is built so that it tracks: the photon flip-flop and a replica of it that rises at every
falling STOP come out of identical flip-flops behind matched lines, and the stop flip-flop samples the photon
on the replica's edge (`doc/gate_level.rst`). The `gate_level` bench runs its own flow, then the routed
netlist in Icarus with the flow's delays at the slow, typical and fast corners, around the real-number model
with nominal parameters, and takes the stop flip-flops' aperture from OpenSTA. The `logic` bench checks the
control around the model in Icarus frame by frame, with a reset test that counts every output still unknown
(`doc/logic.rst`). A FRAME that comes before the new observer has had 16 edges of reset now holds it in reset
to edge 16 of the new frame.

## Status

Every row, cell and fault of the specification is built. The whole channel converts on transistors with the
drawn and extracted ramp core, and every transistor row is met at tt, ss_cold and ff_hot and over 30
mismatch samples. The model meets its DNL and agreement
rows, the latter with no margin, and the logic passes its bench and reset test and goes through the stock
OpenROAD flow with positive slack. All four planted faults of the channel configuration and the layout fault
were caught in CI.

Still open, each in `signoff/pending` with its figure:

- The routed logic's CHARGE_REF rises 1.80 ns after CLK at the slow corner, which starts the reference ramp
  late and makes a photon 0.2 ns after a falling STOP read 127 instead of 126 in the gate-level run (design
  review case 32). At the same corner the routed CHARGE width minus delay reaches +23.4 ps against 20, and
  it moves with placement.
- The comparator decides 3.3 to 7.3 mV late against unloaded copies of its inputs on its own bench at tt,
  ss_cold and ff_hot, and 5.51 mV at the crossings' worst, ss, -20 C, 1.7 V with low R and C (design review
  case 20). Nearly all of it is the half centring unit on the held side's load, which gives code 0 its width.
  Three rows of the crossings configuration miss, this one among them.
- The stretch noise row reads 20.42 ps at ss_cold against 20. It gates nothing.
- CI took 102 minutes on commit 111c768, over the specification's 30-minute aim, most of the added time in
  the bottom-code search's settled four-frame decks (`doc/ci_time.rst`).

The design's history is in `doc/design_notes.rst`, the error budget with the measured spread in
`doc/error_budget.rst`, the reviews with the test that covers each finding in `doc/design_review.rst`, and
the crossings in `doc/crossings.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines, which judges every row of the
specification over the corners and 30 mismatch samples. Only a last line of SIGNOFF PASS is signed off. With
items still on the pending list the verdict is SIGNOFF OPEN at best. `.ci/run` runs `signoff run` on the three
configurations in `signoff/`: the channel (`pestac.toml`, with the locked limits), the drawn ramp core
(`ramp_core.toml`, with its own locked limits) and the crossings (`crossings.toml`, limits of the project's
own).

CI aims at 30 minutes and misses that aim while the spread rows need 30 mismatch samples of the whole
channel. `doc/ci_time.rst` has where the time goes, the CPU-minutes of each bench and the runs that measured
them.


## Use

Requirements: ngspice 45 with d_cosim, Icarus Verilog 13, Verilator (the model's code-density test), signoff, Magic and netgen (used by signoff for DRC, LVS and extraction), KLayout's Python module in `$PYTHON_EXE`, the sky130A kit in `$PDK_ROOT`, the OpenROAD flow scripts in `$FLOW_HOME` with OpenROAD, Yosys (with its built-in `read_slang`) and KLayout, and Python 3
with the packages in `requirements.txt`.

| command | what it does |
|---|---|
| `make typ` | the whole channel at typical, printing the codes of its delays |
| `make test` | the Python and RTL tests, then `signoff run` on each configuration in `signoff/` |
| `make corners` | channel, linearity, noise and bottom-code benches at the three corners |
| `make mc` | the channel bench over 30 mismatch samples at typical |
| `make stages-corners`, `make comparator-corners`, `make gate_driver-corners` | the block benches |
| `make comparator-range` | every terminal voltage of the comparator alone at the three corners |
| `make core` | draws the ramp core into `build/gds/ramp_core.gds` (`layout/ramp_core.py`) |
| `make crossings` | the block benches at the four crossings of `signoff/crossings.toml` |
| `make flow` | the control logic through the stock OpenROAD flow into `build/flow/make`, then its three figures |
| `make model` | fits the real-number model at tt and runs its code-density test |
| `make model-agreement` | the model against the whole channel at the seven delays of each stage |
| `make logic` | the logic's self-checking bench around the model and its reset test |
| `make gate-level` | the routed logic in Icarus with the flow's delays at three corners, and the stop aperture |
| `make datasheet` | runs the benches that the datasheet's plots need and draws them (`doc/datasheet.py`) |

`.ci/run` installs what it needs and runs `make test`.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block: bias, charge stages, cap array, ramp core, comparator, gate driver, clock buffer, channel |
| `layout/` | the script that draws the ramp core with the kit's layers and explicit wires |
| `rtl/` | the conversion control, synthesisable SystemVerilog |
| `model/` | the real-number model of the analog channel and its code-density bench |
| `flow/` | the OpenROAD flow's configuration, constraints and hooks for the conversion control, its run script and the check of the kept cells |
| `bench_rtl/` | the d_cosim wrapper with the bench Gray counter, the logic bench and the gate-level bench |
| `benches/` | ngspice decks: channel, linearity, power, block benches, the SPAD model and the photon generator |
| `pestac/` | the measurement code (Gray decoding, crossings, least-squares FSR and INL, code error), the noise estimate, the model's fit and benches, the logic and gate-level benches, and the reader of the flow's reports |
| `tests/` | pytest tests, the RTL testbench, and the planted faults |
| `signoff/` | the locked limits, the configurations (channel, drawn ramp core, crossings), and the pending list |
| `doc/` | datasheet, error budget, design review, design notes, model, logic, gate-level run, crossings, CI time, and the scripts that draw the plots |

## Ports

Ports, their levels and the timing of a frame are in `doc/datasheet.rst`.

## References

- D. Stoppa, F. Borghetti, J. Richardson, R. Walker, L. Grant, R. K. Henderson, M. Gersbach, E. Charbon,
  "A 32x32-Pixel Array with In-Pixel Photon Counting and Arrival Time Measurement in the Analog Domain",
  ESSCIRC 2009.
- K. Buckbee, N. A. W. Dutton, R. K. Henderson, "An Indirect Time-of-Flight SPAD Pixel with Dynamic Comparator
  re-use for a Single-Slope ADC", IEEE Solid-State Circuits Letters, vol. 5, 2022.
