* Pestac switch gate driver: true and complement gates with matched delay

.subckt gate_driver VDDA VSSA IN OUT OUT_B

* input inverter
* 3.0 um pfet: IN rise and IN fall delays within 14 ps, which sets the charge-time offset
xn_in common IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_in common IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* true path: pass gate and inverter
* The always-on pass gate stands in for an inverter delay, so both paths have two stages that track over corners.
* pass gate as wide as the complement path's first inverter: OUT to OUT_B skew under 6 ps
xn_pass delayed VDDA common VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_pass delayed VSSA common VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 2/4 um: 12 um of switch gate plus route, edges near 60 ps
xn_out OUT delayed VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_out OUT delayed VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* complement path: two inverters
xn_mid middle common VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_mid middle common VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 1.4/3.5 um: 8 um of switch gate, scaled from OUT so the skew holds
xn_out_b OUT_B middle VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xp_out_b OUT_B middle VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

.ends gate_driver
