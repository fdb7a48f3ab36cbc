Error budget
============

The budget splits the three ways in which a Pestac code can be wrong (timing noise, offset and gain error)
among kT/C, source noise, comparator noise and mismatch, before any device is sized. Every size in ``spice/``
names the line of this page that it serves. The numbers here are hand calculations from the kit's own model
cards, with the operating points taken from short ``signoff sim`` runs of single devices (schematic, named
below). Figures measured on the blocks are in the datasheet tables of README.md, not here.

Scale
-----

One LSB is 20 ns / 128 = 156.25 ps. At typical a stage puts 6.25 uA on Cs = 250 fF, so its slope is 25 uV/ps
and one LSB is 3.9 mV of held voltage. The reference puts 625 nA on 4·Cs = 1 pF and climbs the same 3.9 mV in
one 6.25 ns count, so any voltage error at the comparator, on either input, turns into time through the stage
slope: 1 mV is 40 ps.

Kit numbers
-----------

============================================  =====================  ====================================
quantity                                      value                  source
============================================  =====================  ====================================
Cox, pfet_01v8 (toxe 4.23 nm)                 8.16 fF/um²            kit model card
Cox, nfet_01v8 (toxe 4.148 nm)                8.33 fF/um²            kit model card
Vth mismatch, pfet_01v8, one device           5.856 mV·um / √(WL)    kit mismatch parameters
Vth mismatch, nfet_01v8, one device           3.356 mV·um / √(WL)    kit mismatch parameters
cap_mim_m3_1 mismatch, one device             0.47 %·um / √(area)    kit mismatch parameters
res_high_po mismatch, one device              2.06 %·um / √(WL)      kit mismatch parameters
pfet W/L 4/10 at 625 nA, Vsg                  1.236 / 1.303 / 1.152  op run, tt / ss_cold / ff_hot
pfet W/L 8/0.15 at 6.25 uA, Vsg               0.709 / 0.877 / 0.503  op run, tt / ss_cold / ff_hot
pfet W/L 60/0.18 at 5 uA, Vsg                 0.687 / 0.846 / 0.499  op run, tt / ss_cold / ff_hot
nfet W/L 1/4 at 600 nA, Vgs                   0.696 / 0.741 / 0.648  op run, tt / ss_cold / ff_hot
============================================  =====================  ====================================

The op runs were single diode-connected devices with ``signoff sim`` at the three corners of the
configuration (ss_cold is ss, 1.7 V, -20 C; ff_hot is ff, 1.9 V, 85 C). They set the headroom. At ss_cold
the switch node X of a stage sits at Mp1's Vsg, about 0.88 V above its grounded gate, so the cascoded source
has about 0.8 V between X and a 1.7 V supply. The comparator's input device needs about 0.85 V of Vsg there,
so with the held node at 0.56 V its common source sits near 1.41 V and the tail keeps under 0.3 V.

Timing noise
------------

Rms values at typical (27 C) unless noted. Source noise is the channel thermal noise 4kT·(2/3)·gm of the
source devices with a 0.3 V overdrive, integrated over the charging window T as σ_Q² = S_i·T/2.

=======================================  ===========  =========  =============================================
term                                     voltage      time       sized by
=======================================  ===========  =========  =============================================
stage reset kT/C, 250 fF                 129 uV       5.1 ps     Cs = 2 MIM units (141 uV at 85 C)
reference reset kT/C, 1 pF               64 uV        2.6 ps     4·Cs = 8 MIM units
stage source over 20 ns, thermal         271 uV       10.9 ps    Cs and the stage current of 6.25 uA
stage source 1/f, allowance              190 uV       7.6 ps     source unit area
reference source over 800 ns, thermal    136 uV       5.4 ps     IbiasP = 625 nA on 1 pF
comparator, 1 kHz to its bandwidth       500 uV       20 ps      input pair area and tail current
bias lines, uncancelled part             150 uV       6 ps       decoupling on VBP and VBC
root sum of squares                                   26 ps      limit 40 ps, stretch 20 ps
=======================================  ===========  =========  =============================================

The comparator dominates. Meeting the stretch row needs its share below about 12 ps (300 uV), which costs
input-pair area and tail current that the first cut does not spend.

Offset and spread
-----------------

The spread rows take the sigma of one stage's code over 30 mismatch samples at 2 ns and 18 ns. Offset terms
count fully at both delays, gain terms in proportion to the code (12.8 and 115.2 LSB).

=================================================  ===========  ===========  ======================================
term (one stage, sigma)                            at 2 ns      at 18 ns     sized by
=================================================  ===========  ===========  ======================================
comparator offset, input pair 12 um² a device      0.61 LSB     0.61 LSB     2.39 mV from 5.856 mV·um √2 / √12
comparator offset, loads and latch, allowance      0.25 LSB     0.25 LSB     res_high_po area, preamp gain
stage to reference current ratio                   0.07 LSB     0.61 LSB     source unit 60 um², 0.3 V overdrive
Cs to 4·Cs ratio, 2 against 8 MIM units            0.01 LSB     0.05 LSB     125 fF units
switch and reset charge injection, mismatch        0.15 LSB     0.15 LSB     Mp1 and Mp3 area
quantisation                                       0.29 LSB     0.29 LSB
root sum of squares                                0.76 LSB     0.97 LSB     limit 1.5 LSB
=================================================  ===========  ===========  ======================================

One source unit carries 625 nA. Its current error is (2/Vov)·σVth, which for a 40 um² unit at 0.3 V of
overdrive is 0.62 %. The stage averages ten units but the reference has one, so the ratio sigma is
√1.1 times the unit's: 0.65 % with 40 um² units and 0.53 % with 60 um² units. We budget the 60 um² unit,
because with 40 um² the 18 ns spread alone would take 0.75 LSB.

Measured spread
---------------

The two parts of the channel that the stages share were measured alone over the 30 fixed-seed mismatch
samples at tt, on the schematic, and the budget above is set beside them. The ramp core was run with an
ideal comparison (the code is the time at which VREF passes the held level, over 6.25 ns), loaded by one
PMOS follower of 1 uA on each node, and the comparator with a slow reference sweep (comparator_offset,
0.15 mV resolution).

=============================================  ============  ============  ============  ============
term (sigma over 30 samples, tt)               budget 2 ns   measured      budget 18 ns  measured
=============================================  ============  ============  ============  ============
ramp core, stage 1 (start, pedestals, ratio)   0.17 LSB      0.14 LSB      0.63 LSB      0.87 LSB
ramp core, stage 2                             0.17 LSB      0.18 LSB      0.63 LSB      0.94 LSB
comparator threshold, stage 1 path             0.67 LSB      0.38 LSB      0.67 LSB      0.38 LSB
comparator threshold, stage 2 path             0.67 LSB      0.38 LSB      0.67 LSB      0.38 LSB
=============================================  ============  ============  ============  ============

The core's figures come from an earlier version of the core_ramps deck, run from signoff/pestac.toml as
``signoff sim signoff/pestac.toml core_ramps --corner tt --samples 30`` with the 46 fF trim (the core's
full-scale range has a sigma of 0.155 ns, 0.78 %), and the comparator's from ``signoff sim
signoff/pestac.toml comparator_offset --corner tt --samples 30`` on the present comparator (1.48 and
1.46 mV, schematic; 1.22 and 1.35 mV before its latch inputs were made smaller to keep every terminal voltage
within the devices' range). The current ratio spreads more than the
0.53 % budgeted, because the source units are 39 um², not the 60 um² that the budget assumed. With
quantisation the root sum of squares is about 0.5 LSB at 2 ns and 1.0 LSB at 18 ns, under the 1.5 LSB of the
spread rows. The comparator is just under the 1.5 mV that we aim at.

The whole channel, with the extracted core and the present comparator, gives 0.71 and 1.07 LSB on stage 1
and 0.58 and 1.05 LSB on stage 2 at 2 and 18 ns over the same 30 samples (the spread rows of the CI run of
commit 111c768), close to that estimate.

The comparator's terms follow from the threshold shift that a known gate offset on one device produces in the
same bench at tt (schematic). A follower or a pair device moves the threshold by its own offset, a latch input
device by about a tenth of it, a latch cross device by about a twentieth, and the latch's PMOS pair by less
than 0.02. Those fractions were measured on the latch before its inputs went from 3 to 0.75 um² and its sides
lost their reset, and were not measured again; the latch's line below is what the 30 samples leave for it.

=======================================  ===========  ============================================
comparator term (one path, sigma)        at input     sized by
=======================================  ===========  ============================================
held follower, W/L 80/0.75               0.76 mV      follower area, limited by its Vsg at ss_cold
follower source current                  0.2 mV       source area
input pair, W/L 48/1 each                0.7 mV       pair area, limited by the load it puts on the
                                                      followers
four reference followers, shared         0.4 mV       as the held follower, averaged over four
latch, shared                            0.9 mV       input area, held small by its kick on the
                                                      preamplifier outputs; gain of 6 to 12
root sum of squares                      1.5 mV       30 samples gave 1.48 and 1.46 mV
=======================================  ===========  ============================================

Gain error
----------

The full-scale range is 128 LSB of the best-fit line and must stay within ±8 % untrimmed. Its systematic part
comes from anything that breaks the two ratios, and its random part from the ratio mismatch above
(0.53 % sigma).

===========================================================  ============  ==============================================
term                                                         allowance     note
===========================================================  ============  ==============================================
parasitic capacitance on Cs against 4·Cs                     2 %           20 fF on Cs alone is 8 %: the comparator input
                                                                           and wire on a 250 fF node must be matched by
                                                                           four times as much on the reference node
charge injection at the end of the charge                    offset only   a constant pedestal, not a slope
mirror ratio, systematic (Vds of stage against reference)    0.5 %         same cascode and same X voltage in both cells
reference ramp curvature over 800 ns                         0.5 %         cascode output resistance
total at typical                                             3 %           function_typ needs under 2 % with 1 LSB offset
===========================================================  ============  ==============================================

Offset
------

The code is floor(delay/LSB) when the reference starts one count before GRAY 0. What moves it is the CHARGE
width against the pin delay (rise against fall delay of the logic and gate drivers), Mp1's charge injection
left after Mp3, the reset pedestals, and the comparator's systematic offset. Together they must stay within
±0.5 LSB (78 ps, 2 mV) at every corner.

=============================================  ================  ==============================================
term                                           size              how it is held
=============================================  ================  ==============================================
gate driver rise against fall delay            14 ps worst       matched two-stage paths in each driver
end-of-charge pedestal, after Mp3              +1.2 to +1.6 mV   half-size dummy in antiphase
stage reset pedestal on Cs                     -3.3 to -5.3 mV   cancelled by four reset units on 4·Cs
comparator error at the decision               +3.3 to +7.3 mV   set on purpose by the centring unit; the feed
                                               (0.17 to 1.28 mV  and the steered lead carry the reference
                                               without it, tt)   path's lag
=============================================  ================  ==============================================

The comparator's figure is the reference's lead over the held level at the decision, both read on unloaded
copies of Cs and 4·Cs, in the comparator bench at 0.05, 0.3 and 0.56 V held and three corners (schematic,
``signoff sim signoff/pestac.toml comparator --corner tt,ss_cold,ff_hot``). It takes in the held node's move
after a 25 V/us charge, what is left of the reference's lag, and the comparator's systematic offset. Nearly all
of it is the half IbiasN unit on the held side's load, which makes the comparator decide about half a count
late: a stage loses the first tens of ps of its charge, which the forty times slower reference hardly feels, a
short charge holds less than the stage's line, and a charge under about 0.1 ns holds nothing, so code 0 must
end clear of that. The figures are from the present circuit (``signoff sim signoff/pestac.toml comparator
--corner tt,ss_cold,ff_hot --samples 0``), against 6.5 to 9.5 mV with the whole unit before. The channel's code offset is what this table is for, and it is
met (function rows and the bottom_codes rows). The comparator's own figure is over its 0.75 mV share and stays
open (design review, case 20).

Droop
-----

The longest hold is 2.86 us (a photon at edge 1, converted at edge 137 of the next frame). Under 0.25 LSB of
droop at ff_hot allows 1 mV on 250 fF, so the leakage on Cs must stay under 80 pA at 85 C.
