* Pestac clock buffer: CLK pin to the comparator latch clock, gated by the strobe window

.subckt clock_buffer VDDA VSSA IN PARK1 PARK2 OUT WINDOW

* strobe window, also the comparator's output clear
* The latch is strobed only while a pair is unparked (edges 4 to 138). The rest of the frame it rests, which
* saves more than half of its clock current. The window moves just after a rising CLK edge, so the first and
* last strobes may be cut short; the logic reads COMP only from edge 9 to 136.
xn_window_a WINDOW PARK1 series VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_window_b series PARK2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_window_a WINDOW PARK1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_window_b WINDOW PARK2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input stage, a NAND of CLK and the window
* minimum devices: light load on the CLK pin, latch clock power
xn1 mid IN gated VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1_window gated WINDOW VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 mid IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1_window mid WINDOW VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output stage
* twice the input stage: about 60 ps edges into the latch clock inverter, latch clock power
xn2 OUT mid VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 OUT mid VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends clock_buffer
