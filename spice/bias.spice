* Pestac ramp bias

.subckt bias VDDA VSSA IREF VBP VBC VBN

* input branch
xmi1 a vbp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 39 um2 source unit: ratio sigma 0.5 %
xmi2 a vbp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmi3 a vbp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmi4 a vbp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmic IREF vbc a vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 cascode units, density of the stages
xrin IREF vbp vssa sky130_fd_pr__res_high_po w=5.73 l=0.52 $ pin strap, about 160 ohm; 0.52 um, since Magic refuses a shorter high-po body

* cascode gate
xrc1 vdda r1 vssa sky130_fd_pr__res_high_po w=0.35 l=155 $ 0.36 V drop sets the source units' Vsd
xrc2 r1 r2 vssa sky130_fd_pr__res_high_po w=0.35 l=155
xrc3 r2 r3 vssa sky130_fd_pr__res_high_po w=0.35 l=155
xrc4 r3 r4 vssa sky130_fd_pr__res_high_po w=0.35 l=155
xmcd vbc vbc r4 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one cascode unit
xmcs vbc start vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ IbiasN copy, 625 nA

* start branch
* This branch has no cascode so that the vbc branch draws current even before vbc exists;
* its 5 % error only moves vbc by a few mV.
xmt1 start vbp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
xmtd start start vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink gate
xmn1 n1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=13 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit
xmn2 vbn vbc n1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit: vbn at 625 nA within 0.3 %
xmnd vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ IbiasN reference, W=1 L=4 by contract

* decoupling
* The source gates already put about 9 pF on vbp. In the noise bench at typical, 12.8 pF of MIM on vbp gave
* 19.0 ps, 0.8 pF gave 19.3 ps and none 19.4 ps, so one small capacitor is kept against supply steps.
xcp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xcc1 vbc vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds vbc through switch edges
.ends bias
