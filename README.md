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
                               └──► ref stage  I on 4·Cs  ────VREF──┘   (two preamp pairs,  │
            └──────────────── ramp core ────────────────────┘           one latch)          │
                   ▲ charge, reset                                ▲ strobe, PARK1, PARK2    ▼
                 gate drivers ◄──────────── conversion control (SystemVerilog, VDDD) ◄────────
  EVENT, STOP, CLK, FRAME, RST_N, GRAY[6:0] ──►                   ──► CODE1[6:0], CODE2[6:0], HIT1, HIT2
```

## Results

Every figure below comes from one run of `signoff run signoff/pestac.toml` (through `.ci/run`) on the schematic (transistors with
junction areas and estimated wire loads, the logic in Icarus through d_cosim); none is from a layout or the
model yet. Corners: tt is 1.8 V and 27 C; ss_cold is ss, 1.7 V, -20 C with high resistors and capacitors;
ff_hot is ff, 1.9 V, 85 C with low ones. The noise figure is an estimate from .noise runs.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_typ: largest \|code − delay/LSB\| at 2 and 18 ns, both stages | ≤ 4 LSB at tt | 0.67 | | | met |
| function_corners: the same at every corner | ≤ 12 LSB | 0.67 | 2.59 | 7.48 | met |
| fsr_stage1: full-scale range of stage 1 | 18.4 to 21.6 ns | 19.88 | 19.65 | 21.04 | met |
| fsr_stage2 | 18.4 to 21.6 ns | 19.96 | 19.65 | 21.04 | met |
| inl_stage1: largest residue at seven delays | ≤ 2 LSB | 0.61 | 0.39 | 0.54 | met |
| inl_stage2 | ≤ 2 LSB | 0.82 | 0.39 | 0.54 | met |
| timing_noise, estimate from .noise | ≤ 40 ps rms (stretch 20) | 19.0 | 19.6 | 18.8 | met, stretch met |
| spread_2ns_stage1: sigma of the code over 30 mismatch samples | ≤ 1.5 LSB at tt | 1.69 | | | unmet, pending |
| spread_18ns_stage1 | ≤ 1.5 LSB at tt | 1.70 | | | unmet, pending |
| spread_2ns_stage2 | ≤ 1.5 LSB at tt | 1.75 | | | unmet, pending |
| spread_18ns_stage2 | ≤ 1.5 LSB at tt | 1.74 | | | unmet, pending |
| power: VDDA over two frames at 500 k/s | ≤ 160 uW at tt | 79.0 | | | met |
| dnl, model_agreement | model rows | | | | not built yet |
| logic_bench, logic_reset, flow rows | logic rows | | | | not built yet |

In the mismatch samples the codes of one sample move together at both delays and on both stages, so most of
the spread is an offset that the stages share (the comparator's latch and the reference's start), on top of
a comparator offset over its budget. The codes at 2 and 18 ns at tt are 12 and 115 on both stages, which is floor(delay/LSB) exactly. At ff_hot the
slope is about 5 % low (full-scale range 21.04 ns) and the offset about -1 LSB from floor(delay/LSB), which makes the 7.5 LSB
code error there. The power is 71.1 uW at ss_cold and 90.7 uW at ff_hot (power bench, run with `signoff sim`
at those corners; the row itself is judged at tt).

![Channel bench at tt](doc/channel_tt.png)

The plot shows the channel bench at tt (`signoff sim signoff/pestac.toml channel --corner tt`, schematic),
drawn by `doc/plot_channel.py` from that run's waveforms. Each held node drops when its comparator pair
unparks and creeps back as the ramp nears it, and the latch strobes shake it during the conversion. That
kickback is the comparator's main open point.

## Status

The whole channel converts on transistors. Not built yet: the drawn and extracted ramp core, the real-number
model with its code-density and agreement benches, the logic's bench around the model, and the logic's flow
and gate-level run. Each of these, and each figure not met yet, stands in `signoff/pending` with its reason.
The design's open points and their history are in `doc/design_notes.rst`, the error budget in
`doc/error_budget.rst`, and the review of the plan with the test that covers each finding in
`doc/design_review.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines, which judges every row of the
specification over the corners and 30 mismatch samples. Only a last line of SIGNOFF PASS is signed off. With
items still on the pending list the verdict is SIGNOFF OPEN at best. The run above, made by `.ci/run` in a fresh
clone, ended:

```
SIGNOFF OPEN pestac (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

Both planted faults (a stage capacitor unit strapped as a dummy, and the stop flip-flop on the rising STOP) made
function_typ fail, as they must. That run took 64 minutes on 8 cores (408 CPU-minutes), over the 30 minutes
that CI aims at. The 30 mismatch samples of the channel bench, at about 10 CPU-minutes each, take most of it.

## Use

Requirements: ngspice 45 with d_cosim, Icarus Verilog 13, signoff, the sky130A kit in `$PDK_ROOT`, and Python 3
with the packages in `requirements.txt`.

| command | what it does |
|---|---|
| `make typ` | the whole channel at typical, printing the codes of its delays |
| `make test` | the Python and RTL tests, then `signoff run` on each configuration in `signoff/` |
| `make corners` | channel, linearity and noise benches at the three corners |
| `make mc` | the channel bench over 30 mismatch samples at typical |
| `make stages-corners`, `make comparator-corners`, `make gate_driver-corners` | the block benches |
| `make core`, `make model`, `make flow`, `make datasheet` | not built yet; each fails and says so |

`.ci/run` installs what it needs and runs `make test`.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block: bias, charge stages, cap array, ramp core, comparator, gate driver, clock buffer, channel |
| `rtl/` | the conversion control, synthesisable SystemVerilog |
| `bench_rtl/` | the d_cosim wrapper with the bench Gray counter |
| `benches/` | ngspice decks: channel, linearity, power, block benches, the SPAD model and the photon generator |
| `pestac/` | the measurement code (Gray decoding, crossings, least-squares FSR and INL, code error) and the noise estimate |
| `tests/` | pytest tests, the RTL testbench, and the planted faults |
| `signoff/` | the locked limits, the configuration, and the pending list |
| `doc/` | error budget, design review, design notes |

## Ports

| port | direction | description |
|---|---|---|
| VDDA, VSSA | supply | 1.7 to 1.9 V for the analog blocks, gate drivers and clock buffer |
| VDDD, VSSD | supply | the same voltage for the conversion logic |
| IREF | input | 2.5 uA drawn out of the pin |
| EVENT | input | SPAD pulse, rising edge is the photon |
| STOP | input | 50 MHz stop clock, its falling edge ends the charge |
| CLK | input | 160 MHz conversion clock |
| FRAME | input | one CLK cycle high at each 2 us frame start |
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
