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
* CREF must carry four times the load that switch, reset, comparator input and wire put on C1 and C2.
* The comparator's held input is a bootstrapped follower, so it loads C1 and C2 less than its gate area
* suggests, while VREF also carries the park switches. The trim was sized from the whole channel at typical.
xctrim CREF VSSA sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 $ 46 fF: gain error under 2 % with the comparator's own loads

* top-plate straps
* The bottom plates sit on VSSA, so their substrate capacitance is shorted and only the
* metal 4 straps on the top plates load the held nodes: about 0.6 fF per unit plus the exit.
cw_c1 C1 VSSA 2f $ two units and a 15 um exit
cw_c2 C2 VSSA 2f $ two units and a 15 um exit
cw_cref CREF VSSA 6f $ eight units on a ring strap
.ends cap_array
