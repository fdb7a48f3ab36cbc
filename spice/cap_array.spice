* Pestac sampling capacitor array

.subckt cap_array VSSA C1 C2 CREF

* 4 x 4 common centroid, row by row from the top left
*   D R R D
*   R 1 2 R
*   R 2 1 R
*   D R R D
* 1 and 2: the two units of each stage, R: reference, D: dummy
xc11 C1 VSSA sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ 125 fF unit, Cs 250 fF: kT/C under 15 ps
xc12 C1 VSSA sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc21 C2 VSSA sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc22 C2 VSSA sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcr1 CREF VSSA sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcr2 CREF VSSA sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcr3 CREF VSSA sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcr4 CREF VSSA sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcr5 CREF VSSA sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcr6 CREF VSSA sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcr7 CREF VSSA sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcr8 CREF VSSA sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd1 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd2 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd3 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd4 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* ratio trim
* CREF must carry four times the load that the switch, the reset switch and the wiring put on C1 and C2. The
* comparator's followers load VREF with four units and each held node with one, so they need no trim.
* Sized from the whole channel at typical on the extracted core: where the reference crosses the held levels.
xctrim CREF VSSA sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84 $ 72 fF
.ends cap_array
