* SPAD with passive quench and its EVENT front-end, bench model

.subckt spad_quench VDDA VSSA PHOTON EVENT
.param breakdown=12 excess=3 junction=50f quench=100k avalanche=500

* junction biased above breakdown
vbias cathode VSSA {breakdown + excess}
cjunction cathode anode {junction}
rquench anode VSSA {quench}

* The avalanche flows while PHOTON is high and dies out as the junction
* falls to breakdown; the quench resistor then recharges it with a 5 ns
* time constant.
bavalanche cathode anode i = min(max(v(PHOTON, VSSA) / 0.9 - 0.5, 0), 1) * max(v(cathode, anode) - {breakdown}, 0) / {avalanche}

* clamp to the 1.8 V front-end
xclamp anode VDDA sense VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low-threshold first inverter for the clamped swing
xn1 detect sense VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 detect sense VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer to EVENT
xn2 stage2 detect VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 stage2 detect VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 stage3 stage2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 stage3 stage2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 EVENT stage3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp4 EVENT stage3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
.ends
