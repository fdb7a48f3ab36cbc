* Pestac comparator range bench: every terminal voltage of the comparator alone over an unbalanced sweep

.include ../spice/comparator.spice
.include ../spice/clock_buffer.spice

* PARK1 falls at 20 ns, the ramp steering switches at 30 ns, and VREF then climbs from 0 to 0.6 V over 300 ns
* past a held level of 0.3 V and falls back at 360 ns. The preamplifier is unbalanced one way, then the other,
* as at the start and end of every ramp, with the latch strobed all the while.
.param level=0.3

* supplies and bias
vdda vdda 0 {vdd}
ibias 0 vbn 625n
xn_bias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* held levels and reference through the array's route, on the stages' capacitors
vlevel level 0 {level}
rlevel1 level vo1 1k
rlevel2 0 vo2 1k
xcs1 vo1 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcs2 vo2 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
vsweep sweep 0 pwl(0 0 30n 0 330n 0.6 360n 0.6 361n 0)
rsweep sweep vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* clock, 160 MHz
vclk clk_source 0 pulse(0 {vdd} 0.25n 100p 100p 3.025n 6.25n)
rclk clk_source clk 100
cw_clk clk 0 10f

* stage 1 converts
vpark1 park1_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vpark2 park2_source 0 {vdd}
rpark1 park1_source park1 2k
rpark2 park2_source park2 2k
cw_park1 park1 0 5f
cw_park2 park2 0 5f

* lead and feed steering, from the reference's gate driver at the ramp's start
vramp ramp_source 0 pwl(0 0 30n 0 30.1n {vdd})
vramp_b ramp_b_source 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
rramp ramp_source ramp 500
rramp_b ramp_b_source ramp_b 500
cw_ramp ramp 0 10f
cw_ramp_b ramp_b 0 10f

* device under test, loaded as in the channel
xclock vdda 0 clk park1 park2 strobe window clock_buffer
xcmp vdda 0 vbn vo1 vo2 vref strobe park1 park2 window ramp ramp_b comp comparator
cw_strobe strobe 0 15f
cw_window window 0 5f
cw_comp comp 0 10f

.control
set num_threads=1
option klu
tran 20p 380n 0 50p
listing expanded > listing.txt
set filetype=binary
write comparator_range.raw
.endc
.end
