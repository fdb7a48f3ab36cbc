* Pestac comparator: PMOS followers, two steered NMOS preamplifier pairs, clocked NMOS latch, cleared output latch
* In the whole channel at ff, 1.9 V, 85 C no terminal pair of it holds more than 1.92 V for 0.5 ns or peaks over 1.945 V.

* logic gates on VDDA
.subckt comparator_inverter vdda vssa in out wn=0.42 wp=0.84
xn out in vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends comparator_inverter

* one source follower unit with its own current source
* The well is tied to the source and the current never changes, so the held node sees the same gate state at
* the end of the charge and at the decision, whatever the pairs and the latch do behind it.
.subckt comparator_follower vdda vssa bias in out
* 192 um2: 0.2 mV of follower Vsg from its current mismatch; W/L 12 keeps it saturated (ss_cold, 0.56 V held)
xp_source out bias vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
* 60 um2 for 0.76 mV sigma; W stays 80, so the held node still sees 6.4 to 6.6 fF; L 0.75 lifts Vsg to 1.02 V at
* ss_cold, which leaves the source 48 mV above saturation with 0.56 V held and gives the pairs' tails headroom
xp_follower vssa in out out sky130_fd_pr__pfet_01v8 w=80 l=0.75 ad=23.2 as=23.2 pd=160.58 ps=160.58
* nwell of the follower, about 100 um2, to the substrate
cw_well out vssa 10f
.ends comparator_follower

* lead current
* The preamplifier's output pole makes the rising reference reach the latch late. A small current that moves
* from the held side's load to the reference side's at the edge that starts the reference's current leads by as
* much. It steps the output as the ramp starts and builds up through the same pole as the lag, so the first
* strobes see the same threshold as the middle of the ramp.
.subckt comparator_lead vssa vbn drain_held drain_ref ramp ramp_b lead_length=6
xn_ref drain_ref ramp common vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_held drain_held ramp_b common vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_cascode common vbn sink vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The series length sets the lead, about 250 nA at 6 um. In the model fit's stage run at tt the threshold
* against VREF then stays within 0.5 mV from the second strobe to code 12 (-0.48 to -0.04 mV), where 8 um gave
* -0.20 to +0.26 mV and 3.5 um with two units (670 nA) gave -3.6 to -4.1 mV.
xn_sink sink vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l={lead_length} ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator_lead

* ramp feed
* While VREF ramps, its four followers must charge their outputs at its slope. Without help that current comes
* out of their own, their Vsg falls, and their gates' capacitance to the wells pulls charge out of VREF, so the
* reference starts late and settles only after tens of ns. A quarter of a follower's source, steered onto their
* outputs at the edge that starts the ramp, carries the charging current instead, and their Vsg stays put.
* Before the ramp it flows into a long diode that sits near the outputs' level, so its drain hardly moves.
.subckt comparator_feed vdda vssa bias out ramp ramp_b
* about 0.6 uA: in the model fit's stage run at tt, 0.25 and 0.42 uA from an ideal source left the threshold
* 1.6 and 0.6 mV early at the first strobes against the middle of the ramp, and 0.6 uA none
xp_feed feed bias vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp_ramp out ramp_b feed vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_idle idle ramp feed vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_idle idle idle vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator_feed

* one input pair with its own tail, steered to the loads or to VDDA
* The pair conducts its tail in both states and its drains stay below the cascodes, so parking and the latch
* strobes never reach the follower outputs.
.subckt comparator_pair vdda vssa vbn held ref drain_held drain_ref select park
* 48 um2 each: 0.7 mV sigma for the pair; wide for gm/I, which sets the gain that hides the latch's offset
xn_held pair_held held common vssa sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xn_ref pair_ref ref common vssa sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* twelve IbiasN units: about 10 uA, 79 mV above saturation at ff_hot with 0 V on both inputs
xn_tail common vbn vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* wide and short: the gate at VDDA leaves the pair's drains 0.9 V up at ss_cold
xn_cascode_held drain_held select pair_held vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn_cascode_ref drain_ref select pair_ref vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn_dump_held vdda park pair_held vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn_dump_ref vdda park pair_ref vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends comparator_pair

.subckt comparator VDDA VSSA VBN VO1 VO2 VREF CLK PARK1 PARK2 WINDOW RAMP RAMP_B COMP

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
xfollow_ref1 VDDA VSSA follower_bias VREF reference comparator_follower
xfollow_ref2 VDDA VSSA follower_bias VREF reference comparator_follower
xfollow_ref3 VDDA VSSA follower_bias VREF reference comparator_follower
xfollow_ref4 VDDA VSSA follower_bias VREF reference comparator_follower
xfeed VDDA VSSA follower_bias reference RAMP RAMP_B comparator_feed

* preamplifier
xselect1 VDDA VSSA PARK1 select1 comparator_inverter
xselect2 VDDA VSSA PARK2 select2 comparator_inverter
xpair1 VDDA VSSA VBN held1 reference drain_held drain_ref select1 PARK1 comparator_pair
xpair2 VDDA VSSA VBN held2 reference drain_held drain_ref select2 PARK2 comparator_pair
* about 80 kOhm: gain 9 to the latch (6 at ff_hot, 12 at ss_cold). The output pole lags the ramp by about 4 mV,
* which the lead below cancels.
xr_held VDDA drain_held VSSA sky130_fd_pr__res_high_po w=0.69 l=160
xr_ref VDDA drain_ref VSSA sky130_fd_pr__res_high_po w=0.69 l=160
* output clamps
* The latch's inputs take back their gate charge at every reset. The output whose pair device carries no current
* sits at the top of its load, and that kick lifted it up to 0.5 V above VDDA at ff_hot. Each clamp is a PMOS
* whose source is the output and whose gate sits one diode drop under VDDA: at VDDA it sinks eight times the
* diode's unit, about 5 uA, and it takes the kick in its exponential, while an output near balance, 0.4 V lower,
* leaves it off, so it adds neither offset nor lost headroom at the decision. 20 fF on each output halves the
* kick that reaches it. Three IbiasN units on each load in their place kept both outputs 0.15 V down and raised
* the threshold's sigma over 30 samples from 1.2 to 1.65 mV by the cascodes' lost headroom.
xn_clamp_bias clamp_gate VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_clamp_diode clamp_gate clamp_gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_clamp_held VSSA clamp_gate drain_held VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_clamp_ref VSSA clamp_gate drain_ref VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 18 fF to VDDA: the clamps' gate stays put while an output kicks
xc_clamp clamp_gate VDDA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_held drain_held VSSA sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 $ 20 fF
xc_ref drain_ref VSSA sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xlead VSSA VBN drain_held drain_ref RAMP RAMP_B comparator_lead
* About half an IbiasN unit on the held side's load makes the comparator decide later, by about half a count,
* which takes back the 2.6 mV that the feed leaves on VREF and the charge that a short pulse loses to the dump.
* Code 0 then ends between 0.12 and 0.24 ns on both stages at tt, ss_cold and ff_hot. Without it code 0 ran
* past 0.3 ns, and a whole unit left no code 0 on stage 2. The size was chosen on whole-channel runs of the
* bottom_codes decks, not on a block bench; the comparator bench only measures what it does (comparator_review).
xn_offset drain_held VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* strobed latch, decide nodes reset high while CLK is low
* Its input pair sits on the cascoded loads, so its kick stays on the load nodes and settles before the next strobe.
* The kick is the input devices' gate charge, so they are small. The sides are not reset to VDDA: they charge
* through the cross devices to a threshold below the decide nodes, so the tail rises less at each reset and
* the sides' rise no longer lifts the winning decide node above VDDA through a cross device's gate.
xn_strobe latch_tail CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 0.75 um2, short for speed: W 6 L 0.5 kicked the idle output 0.4 V above VDDA at ff_hot and W 3 L 0.5 0.25 V,
* and W 1.5 L 0.5, which kicks as little as this, slowed the decision at ss_cold by 0.8 ns
xn_in_held side_held drain_held latch_tail VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_in_ref side_ref drain_ref latch_tail VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_cross_held decide_held decide_ref side_held VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3 um2
xn_cross_ref decide_ref decide_held side_ref VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp_cross_held decide_held decide_ref VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ acts late
xp_cross_ref decide_ref decide_held VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W 0.6: less of CLK's rise reaches the decide nodes through the gate
xp_reset1 decide_held CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp_reset2 decide_ref CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* The winning node gives charge to the losing one at the reset, so the loser's rise does not lift it.
xp_equal decide_held CLK decide_ref VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decision detectors
* Each detector conducts only once its own side has fallen a threshold below the other, so the common sag of
* both sides never reaches the output latch. A strobe that does not resolve leaves COMP low for that count.
xn_detect_set set_b decide_ref decide_held VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_detect_reset reset_b decide_held decide_ref VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_precharge_set set_b CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_precharge_reset reset_b CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 10 fF each: CLK's rise through the precharge device lifted these floating nodes 0.08 V above VDDA
xc_set_b set_b VSSA sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xc_reset_b reset_b VSSA sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24

* output latch, cleared outside the strobe window
* Two weak inverters hold state, and single NMOS devices set and clear it, so no node floats between stacked
* devices (NOR gates here lifted the node between their PMOS 0.19 V above VDDA). Each side's own 12 fF keeps
* the other side's edge, coupled through the inverter gates, within 40 mV of the rails at ff_hot.
xset VDDA VSSA set_b set comparator_inverter
xreset VDDA VSSA reset_b reset comparator_inverter
xclear VDDA VSSA WINDOW clear comparator_inverter
xn_set state_b set VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_reset state reset VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_clear state clear VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The set, reset and clear devices are twice as wide as the keepers and win at every corner.
xn_keep_b state_b state VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_keep_b state_b state VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_keep state state_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_keep state state_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_state_b state_b VSSA sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
xc_state state VSSA sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45

* output buffer
xout1 VDDA VSSA state comp_b comparator_inverter
xout2 VDDA VSSA comp_b COMP comparator_inverter wn=0.84 wp=1.68
.ends comparator
