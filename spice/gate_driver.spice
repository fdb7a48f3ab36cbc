* Pestac switch gate driver: true and complement gates with matched delay

.subckt gate_driver VDDA VSSA IN OUT OUT_B

* input inverter
* Its trip point moves with the corner against the logic's 100 ps edge and enters the rise minus fall delay of
* OUT and OUT_B with opposite signs, so this ratio centres both over the corners.
* 0.96/2.88 um: 3.84 um of gate on the logic, as before
xn_in common IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xp_in common IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.88 l=0.15 ad=0.8352 as=0.8352 pd=6.34 ps=6.34

* true path: pass gate and inverter
* The always-on pass gate stands in for an inverter delay, so both paths have two stages that track over corners.
* nfet as wide as the complement path's first inverter nfet: OUT to OUT_B skew
xn_pass delayed VDDA common VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 3.45 um: a strong pfet halves the pass gate's share of the corner spread of rise minus fall
xp_pass delayed VSSA common VDDA sky130_fd_pr__pfet_01v8 w=3.45 l=0.15 ad=1.0005 as=1.0005 pd=7.48 ps=7.48
* 2/5 um: 12 um of L = 0.25 um switch gate plus route, edges of 55 to 75 ps
xn_out OUT delayed VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_out OUT delayed VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* complement path: two inverters
* 0.92/2.75 um: OUT_B keeps pace with OUT into the switches, and with the lighter reset load
xn_mid middle common VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.92 l=0.15 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
xp_mid middle common VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
* 1.4/4 um: 8 um of switch gate, rise against fall centred like OUT
xn_out_b OUT_B middle VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xp_out_b OUT_B middle VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends gate_driver
