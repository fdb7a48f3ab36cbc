* Pestac charge stages

.subckt charge_stage VDDA VSSA VBP VBC VBN CHARGE CHARGE_B RESET OUT

* source
xms1 a VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 39 um2 unit: ratio sigma 0.5 %
xms2 a VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms3 a VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms4 a VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms5 a VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms6 a VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms7 a VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms8 a VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms9 a VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms10 a VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc x VBC a VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ ten cascode units: 0.17 V Vsd at ss_cold

* steering switch
xmp1 x CHARGE_B OUT VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=0.25: off leakage X to OUT under 10 pA at ff_hot
xmp2 x CHARGE dump VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twin of xmp1, keeps X still
xmp3 OUT CHARGE OUT VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy: pedestal

* reset
xmr OUT RESET VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow: reset pedestal and droop

* dump sink
xmd dump VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 IbiasN units: triode, dump a few tens of mV
.ends charge_stage

.subckt reference_stage VDDA VSSA VBP VBC VBN CHARGE CHARGE_B RESET OUT

* source
xms1 a VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one source unit, IbiasP
xmc x VBC a VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one cascode unit

* steering switch
xmp1 x CHARGE_B OUT VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=0.25: off leakage X to OUT under 10 pA at ff_hot
xmp2 x CHARGE dump VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twin of xmp1, keeps X still
xmp3 OUT CHARGE OUT VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy: pedestal

* reset
* Four stage reset units on 4·Cs inject the same pedestal voltage as one unit on Cs, so the two cancel in the
* code. They also drain the charge that the comparator's reference gate dumps when its pair unparks at edge 4
* within the three edges before the ramp starts (time constant about 2 ns).
xmr1 OUT RESET VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2 OUT RESET VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr3 OUT RESET VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr4 OUT RESET VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dump sink
xmd dump VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 IbiasN units, same dump level as the stage
.ends reference_stage
