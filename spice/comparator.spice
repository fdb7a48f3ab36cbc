* Pestac comparator: PMOS followers, two steered NMOS preamplifier pairs, clocked NMOS latch, cleared output latch

* logic gates on VDDA
.subckt comparator_inverter vdda vssa in out wn=0.42 wp=0.84
xn out in vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends comparator_inverter

.subckt comparator_nor2 vdda vssa a b out
xna out a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb out b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa mid a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb out b mid vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends comparator_nor2

.subckt comparator_nor3 vdda vssa a b c out
xna out a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb out b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc out c vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa mid1 a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb mid2 b mid1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc out c mid2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends comparator_nor3

* one source follower unit with its own current source
* The well is tied to the source and the current never changes, so the held node sees the same gate state at
* the end of the charge and at the decision, whatever the pairs and the latch do behind it.
.subckt comparator_follower vdda vssa bias in out
* 192 um2: 0.42 mV sigma on the follower; W/L 12 keeps it saturated with 0.16 V (ss_cold, 0.56 V held)
xp_source out bias vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
* short and wide: Vsg 0.98 V at ss_cold; 40 um2 for 0.93 mV sigma; gate to drain only 0.2 fF on the held node
xp_follower vssa in out out sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
* nwell of the follower, about 100 um2, to the substrate
cw_well out vssa 10f
.ends comparator_follower

* lead current
* Four IbiasN units in series sink about 190 nA from a held-side follower output. That moves it down by the
* lag that the rising reference builds up on its way to the latch, which is the charge of the reference-side
* capacitance at the ramp's slope divided by the same follower transconductance, so the shift tracks it.
.subckt comparator_lead vssa vbn out
xn1 out vbn s1 vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 s1 vbn s2 vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 s2 vbn s3 vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a quarter unit: the series length sets the lead, chosen from the comparator bench at three corners
xn4 s3 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator_lead

* one input pair with its own tail, steered to the loads or to VDDA
* The pair conducts its tail in both states and its drains stay below the cascodes, so parking and the latch
* strobes never reach the follower outputs.
.subckt comparator_pair vdda vssa vbn held ref drain_held drain_ref select park
* 24 um2 each: 0.69 mV sigma; wide for gm/I, which sets the gain that hides the latch's offset
xn_held pair_held held common vssa sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn_ref pair_ref ref common vssa sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* twelve IbiasN units: about 10 uA, saturated at 0.22 V (ff_hot, 0.05 V held)
xn_tail common vbn vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* wide and short: the gate at VDDA leaves the pair's drains 0.9 V up at ss_cold
xn_cascode_held drain_held select pair_held vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn_cascode_ref drain_ref select pair_ref vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn_dump_held vdda park pair_held vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn_dump_ref vdda park pair_ref vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends comparator_pair

.subckt comparator VDDA VSSA VBN VO1 VO2 VREF CLK PARK1 PARK2 WINDOW COMP

* follower bias, four IbiasN units
xn_bias1 follower_bias VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_bias2 follower_bias VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_bias3 follower_bias VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_bias4 follower_bias VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_bias follower_bias follower_bias VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ one source unit: 2.5 uA each

* followers
* Four units follow VREF, so VREF carries four times the load of each held node, as 4·Cs carries four times Cs.
xfollow1 VDDA VSSA follower_bias VO1 held1 comparator_follower
xfollow2 VDDA VSSA follower_bias VO2 held2 comparator_follower
xlead1 VSSA VBN held1 comparator_lead
xlead2 VSSA VBN held2 comparator_lead
xfollow_ref1 VDDA VSSA follower_bias VREF reference comparator_follower
xfollow_ref2 VDDA VSSA follower_bias VREF reference comparator_follower
xfollow_ref3 VDDA VSSA follower_bias VREF reference comparator_follower
xfollow_ref4 VDDA VSSA follower_bias VREF reference comparator_follower

* preamplifier
xselect1 VDDA VSSA PARK1 select1 comparator_inverter
xselect2 VDDA VSSA PARK2 select2 comparator_inverter
xpair1 VDDA VSSA VBN held1 reference drain_held drain_ref select1 PARK1 comparator_pair
xpair2 VDDA VSSA VBN held2 reference drain_held drain_ref select2 PARK2 comparator_pair
* about 55 kOhm: gain 6 to the latch (4 at ff_hot); a longer load slows the output pole, whose lag the lead does not track
xr_held VDDA drain_held VSSA sky130_fd_pr__res_high_po w=0.69 l=110
xr_ref VDDA drain_ref VSSA sky130_fd_pr__res_high_po w=0.69 l=110

* strobed latch, reset high while CLK is low
* Its input pair sits on the cascoded loads, so its kick stays on the load nodes and settles before the next strobe.
* The inputs start with most of VDDA on their gates, so the NMOS cross pair counts about 0.9 of an input
* device at the latch input; both are sized together for under 1 mV at the comparator's input.
xn_strobe latch_tail CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_in_held side_held drain_held latch_tail VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2: 2.4 mV, 0.4 mV at the input
xn_in_ref side_ref drain_ref latch_tail VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_cross_held decide_held decide_ref side_held VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um2: 1.7 mV, 0.3 mV at the input
xn_cross_ref decide_ref decide_held side_ref VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_cross_held decide_held decide_ref VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ counts under an eighth of an input device
xp_cross_ref decide_ref decide_held VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_reset1 decide_held CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_reset2 decide_ref CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_reset3 side_held CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_reset4 side_ref CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output latch, cleared outside the strobe window
xset VDDA VSSA decide_held set comparator_inverter
xreset VDDA VSSA decide_ref reset comparator_inverter
xclear VDDA VSSA WINDOW clear comparator_inverter
xhold_set VDDA VSSA set state state_b comparator_nor2
xhold_reset VDDA VSSA reset state_b clear state comparator_nor3

* output buffer
xout1 VDDA VSSA state comp_b comparator_inverter
xout2 VDDA VSSA comp_b COMP comparator_inverter wn=0.84 wp=1.68
.ends comparator
