* Pestac channel with its logic, SPAD and timing sources, shared by the channel benches
.include ../spice/pestac_channel.spice
.include logic_cosim.spice
.include spad.spice

* supplies
* The SPAD front-end runs from a supply of its own, so the VDDA current is the channel's alone.
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 1
vspad vspad 0 {vdd}

* reference current, drawn out of IREF
iiref iref 0 2.5u
riref iref 0 20meg

* timing sources through 100 ohm
* CLK rises at 1.05 ns + k 6.25 ns, so edge 0 of frame n is at 51.05 ns + n frame_period.
* FRAME rises half a period before it and STOP falls at 2.75 ns + m 20 ns. Each deck sets frame_period.
vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
vstop stop_source 0 pulse({vdd} 0 2.7n 100p 100p 9.9n 20n)
vframe frame_source 0 pulse(0 {vdd} 47.875n 100p 100p 6.15n {frame_period})
vrst rst_source 0 pwl(0 0 20n 0 20.1n {vdd})
rclk clk_source clk 100
rstop stop_source stop 100
rframe frame_source frame 100
rrst rst_source rst_n 100

* photon and SPAD
xspad vspad 0 photon event spad_quench

* conversion logic
xlogic event stop clk frame rst_n comp charge1 charge2 charge_ref reset1 reset2 reset_ref
+ park1 park2 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 hit1 hit2 pestac_logic

* channel
xchan vdda 0 iref clk charge1 charge2 charge_ref reset1 reset2 reset_ref park1 park2 comp pestac_channel

* pin and wire loads
* about 5 fF of logic input and 50 um of wire on each pin
cevent event 0 10f
cstop stop 0 10f
cclk clk 0 10f
cframe frame 0 10f
crst rst_n 0 10f
ccomp comp 0 10f
cpark1 park1 0 5f
cpark2 park2 0 5f

* power-up
* The held nodes float in the operating point, before the logic drives the resets, and gmin leaves them
* near 1.1 V. Their followers then start far from their state and kick the follower bias, which took
* about 300 ns to recover and moved the first observed held voltage by -6 mV. The capacitors start
* discharged, as they are after power-up.
.ic v(xchan.vo1)=0 v(xchan.vo2)=0 v(xchan.vref)=0
