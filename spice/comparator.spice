* Pestac comparator: two PMOS preamplifiers, one clocked latch, cleared output latch

* logic gates on VDDA
.subckt comparator_inverter vdda vssa in out wn=0.42 wp=0.84
xn out in vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends comparator_inverter

.subckt comparator_nand2 vdda vssa a b out
xna out a mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb mid b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa out a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb out b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends comparator_nand2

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

* one preamplifier with its park switch
.subckt comparator_preamp vdda vssa vbn held vref park drain_held drain_ref select_held select_ref

* tail bias
* two bias units into the diode, eight times mirrored: 7 to 10 uA tail, 1.25 uA branch
xn_unit1 bias vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_unit2 bias vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_diode bias bias vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 80 squares saturate below 0.1 V, so the tail still works with 0.34 V across it (ss_cold, 0.56 V held).
* Keep it short: a 1 um tail mirrors better but its drain and the wells slow the source after unparking, and a 0.05 V held level then decides early at ss_cold.
xp_tail source bias vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* input pair
* Each well is tied to the common source, so the pair sees no body effect and its state at the crossing does not move with the held level.
* The held drain falls by half the tail current times the load between park and crossing, and its overlap pulls Cs down by 10 to 13 mV; the shift is the same at every code.
* 11.9 um2 each: offset sigma 2.4 mV for the pair; 5 uA in 367 squares keeps it in weak inversion
xp_held drain_held held source source sky130_fd_pr__pfet_01v8 w=66 l=0.18 ad=19.14 as=19.14 pd=132.58 ps=132.58
xp_ref drain_ref reference source source sky130_fd_pr__pfet_01v8 w=66 l=0.18 ad=19.14 as=19.14 pd=132.58 ps=132.58

* loads
* 38 kOhm: gain about 5 at the crossing, and the parked side (10 uA) stays 0.2 V below the source with 0 V held at ff_hot
xr_held drain_held vssa vssa sky130_fd_pr__res_high_po w=0.69 l=80
xr_ref drain_ref vssa vssa sky130_fd_pr__res_high_po w=0.69 l=80

* park switch, break before make
* The pull-up releases before the VREF pass gate closes, and opens after it, so VDDA never reaches VREF.
xnand vdda vssa park pass_b pull comparator_nand2
xnor vdda vssa park pull_b pass comparator_nor2
xinv_pull vdda vssa pull pull_b comparator_inverter
xinv_pass vdda vssa pass pass_b comparator_inverter
xp_pull reference pull vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 um: about 1 kOhm from VREF, settles the reference gate within a clock period
xn_pass reference pass vref vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 5 fF: VREF route across the pair
cw_reference reference vssa 5f

* latch input select
xn_pick_held select_held pass drain_held vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_pick_ref select_ref pass drain_ref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator_preamp

.subckt comparator VDDA VSSA VBN VO1 VO2 VREF CLK PARK1 PARK2 COMP

* preamplifiers
xstage1 VDDA VSSA VBN VO1 VREF PARK1 out1p out1n select_held select_ref comparator_preamp
xstage2 VDDA VSSA VBN VO2 VREF PARK2 out2p out2n select_held select_ref comparator_preamp
* 4 fF each: select route from both pairs to the latch
cw_select_held select_held VSSA 4f
cw_select_ref select_ref VSSA 4f

* idle latch inputs
* With both pairs parked the latch is fed a firm low decision, so a strobe that overlaps the end of the clear cannot set the output.
xclear_nand VDDA VSSA PARK1 PARK2 clear_b comparator_nand2
xclear_inv VDDA VSSA clear_b clear comparator_inverter
xn_idle select_held clear VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_idle select_ref clear_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch clock, from the clock buffer
xclock_inv VDDA VSSA CLK clock_b comparator_inverter wn=0.84 wp=1.68

* strobed latch
xp_strobe tail clock_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um2 each: 5.9 mV latch offset, 1.1 mV at the input through the preamplifier gain
xp_in_held node_held select_held tail VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_in_ref node_ref select_ref tail VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_cross_held decide_reset decide_set node_held VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_cross_ref decide_set decide_reset node_ref VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_cross_held decide_reset decide_set VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_cross_ref decide_set decide_reset VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch reset while the clock is low
xn_reset1 node_held clock_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_reset2 node_ref clock_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_reset3 decide_reset clock_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_reset4 decide_set clock_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output latch, cleared while both pairs are parked
xhold_set VDDA VSSA decide_set state state_b comparator_nor2
xhold_reset VDDA VSSA decide_reset state_b clear state comparator_nor3

* output buffer
xout1 VDDA VSSA state comp_b comparator_inverter
xout2 VDDA VSSA comp_b COMP comparator_inverter wn=0.84 wp=1.68

.ends comparator
