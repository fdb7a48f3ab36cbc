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
xlead VSSA VBN drain_held drain_ref RAMP RAMP_B comparator_lead
* One IbiasN unit on the held side's load makes the comparator decide about one count later, so the codes sit
* on floor(delay / LSB). Short charges hold less than the stage's line gives (1.65 mV at 0.25 ns), and with the
* feed VREF keeps the 2.6 mV that the followers used to take from it. At typical the channel then reads 13 and
* 116 at 2 and 18 ns, against 12 and 114 without it and 14 and 117 with one and a half units.
xn_offset drain_held VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* strobed latch, reset high while CLK is low
* Its input pair sits on the cascoded loads, so its kick stays on the load nodes and settles before the next strobe.
* A shift of an input device's threshold moves the comparator's threshold by about a tenth of it, and one of a
* cross device by about a twentieth. The short cross devices regenerate with a time constant of 100 ps or less
* even at ss, -20 C, 1.7 V, where both sides first sag to 0.8 to 1 V.
xn_strobe latch_tail CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_in_held side_held drain_held latch_tail VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 um2: 0.35 mV at the input
xn_in_ref side_ref drain_ref latch_tail VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_cross_held decide_held decide_ref side_held VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3 um2: 0.2 mV at the input
xn_cross_ref decide_ref decide_held side_ref VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp_cross_held decide_held decide_ref VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ acts late: under 0.02 of its offset at the input
xp_cross_ref decide_ref decide_held VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_reset1 decide_held CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_reset2 decide_ref CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_reset3 side_held CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_reset4 side_ref CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* decision detectors
* Each detector conducts only once its own side has fallen a threshold below the other, so the common sag of
* both sides never reaches the output latch. A strobe that does not resolve leaves COMP low for that count.
xn_detect_set set_b decide_ref decide_held VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_detect_reset reset_b decide_held decide_ref VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_precharge_set set_b CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_precharge_reset reset_b CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output latch, cleared outside the strobe window
xset VDDA VSSA set_b set comparator_inverter
xreset VDDA VSSA reset_b reset comparator_inverter
xclear VDDA VSSA WINDOW clear comparator_inverter
xhold_set VDDA VSSA set state state_b comparator_nor2
xhold_reset VDDA VSSA reset state_b clear state comparator_nor3

* output buffer
xout1 VDDA VSSA state comp_b comparator_inverter
xout2 VDDA VSSA comp_b COMP comparator_inverter wn=0.84 wp=1.68
.ends comparator
