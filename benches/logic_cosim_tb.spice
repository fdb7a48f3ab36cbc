Pestac conversion-control logic with a SPAD front-end, three frames
.include logic_cosim.spice
.include spad.spice

* supplies and timing sources
* CLK rises at 1.05 ns + k x 6.25 ns, so edge 0 of frame 0 is CLK edge 8 at
* 51.05 ns; FRAME rises half a period earlier and STOP falls at 2.75 ns + m x 20 ns.
vdda vdda 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
vstop stop_source 0 pulse({vdd} 0 2.7n 100p 100p 9.9n 20n)
vframe frame_source 0 pulse(0 {vdd} 47.875n 100p 100p 6.15n 2u)
vrst rst_source 0 pwl(0 0 20n 0 20.1n {vdd})
rclk clk_source clk 100
rstop stop_source stop 100
rframe frame_source frame 100
rrst rst_source rst_n 100

* comparator decisions: strobe 20 of frame 1 and strobe 123 of frame 2
vcomp comp_source 0 pwl(0 0 2177.0n 0 2177.1n {vdd} 2920.8n {vdd} 2920.9n 0
+ 4820.8n 0 4820.9n {vdd} 4920.8n {vdd} 4920.9n 0)
rcomp comp_source comp 100

* photons about 2 ns and 18 ns ahead of a falling STOP
vphoton photon 0 pwl(0 0 200.5n 0 200.55n {vdd} 201.05n {vdd} 201.1n 0
+ 2184.5n 0 2184.55n {vdd} 2185.05n {vdd} 2185.1n 0)
xspad vdda 0 photon event spad_quench

xlogic event stop clk frame rst_n comp charge1 charge2 charge_ref reset1 reset2 reset_ref
+ park1 park2 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 hit1 hit2 pestac_logic

* logic input and stage switch loads
cevent event 0 5f
cstop stop 0 5f
cclk clk 0 5f
cframe frame 0 5f
crst rst_n 0 5f
ccomp comp 0 5f
ccharge1 charge1 0 10f
ccharge2 charge2 0 10f
ccharge_ref charge_ref 0 10f
creset1 reset1 0 10f
creset2 reset2 0 10f
creset_ref reset_ref 0 10f
cpark1 park1 0 10f
cpark2 park2 0 10f

.control
tran 10p 4.94u

* threshold and frame starts
meas tran vdd_level find v(vdda) at=10n
let half = vdd_level / 2
let period = 6.25e-9
let edge0_frame0 = 51.05e-9
let edge0_frame1 = edge0_frame0 + 2e-6
let edge0_frame2 = edge0_frame0 + 4e-6

* stage 1 charge against EVENT to STOP
meas tran event1 when v(event)=$&half rise=1
meas tran stop1 when v(stop)=$&half fall=1 td=$&event1
meas tran charge1_rise when v(charge1)=$&half rise=1
meas tran charge1_fall when v(charge1)=$&half fall=1
let event_to_stop1_ns = (stop1 - event1) * 1e9
let charge1_width_ns = (charge1_fall - charge1_rise) * 1e9
let charge1_offset_ps = (charge1_fall - charge1_rise - stop1 + event1) * 1e12

* stage 2 charge against EVENT to STOP
meas tran event2 when v(event)=$&half rise=2
meas tran stop2 when v(stop)=$&half fall=1 td=$&event2
meas tran charge2_rise when v(charge2)=$&half rise=1
meas tran charge2_fall when v(charge2)=$&half fall=1
let event_to_stop2_ns = (stop2 - event2) * 1e9
let charge2_width_ns = (charge2_fall - charge2_rise) * 1e9
let charge2_offset_ps = (charge2_fall - charge2_rise - stop2 + event2) * 1e12

* stage 1 conversion edges in frame 1, in CLK periods after edge 0
meas tran reset1_release when v(reset1)=$&half fall=1
meas tran park1_low when v(park1)=$&half fall=1 td=$&edge0_frame1
meas tran reset_ref_low when v(reset_ref)=$&half fall=1
meas tran charge_ref_high when v(charge_ref)=$&half rise=1
meas tran charge_ref_low when v(charge_ref)=$&half fall=1
meas tran park1_high when v(park1)=$&half rise=1 td=$&edge0_frame1
meas tran reset1_high when v(reset1)=$&half rise=1 td=$&edge0_frame1
let reset1_release_edge = (reset1_release - edge0_frame0) / period
let park1_low_edge = (park1_low - edge0_frame1) / period
let reset_ref_low_edge = (reset_ref_low - edge0_frame0) / period
let charge_ref_high_edge = (charge_ref_high - edge0_frame0) / period
let charge_ref_low_edge = (charge_ref_low - edge0_frame0) / period
let park1_high_edge = (park1_high - edge0_frame1) / period
let reset1_high_edge = (reset1_high - edge0_frame1) / period

* banked codes at the end of frame 2, Gray to binary
meas tran c1_6 find v(code1_6) at=4.93u
meas tran c1_5 find v(code1_5) at=4.93u
meas tran c1_4 find v(code1_4) at=4.93u
meas tran c1_3 find v(code1_3) at=4.93u
meas tran c1_2 find v(code1_2) at=4.93u
meas tran c1_1 find v(code1_1) at=4.93u
meas tran c1_0 find v(code1_0) at=4.93u
meas tran c2_6 find v(code2_6) at=4.93u
meas tran c2_5 find v(code2_5) at=4.93u
meas tran c2_4 find v(code2_4) at=4.93u
meas tran c2_3 find v(code2_3) at=4.93u
meas tran c2_2 find v(code2_2) at=4.93u
meas tran c2_1 find v(code2_1) at=4.93u
meas tran c2_0 find v(code2_0) at=4.93u
meas tran h1 find v(hit1) at=4.93u
meas tran h2 find v(hit2) at=4.93u

let b1_6 = c1_6 gt half
let b1_5 = abs(b1_6 - (c1_5 gt half))
let b1_4 = abs(b1_5 - (c1_4 gt half))
let b1_3 = abs(b1_4 - (c1_3 gt half))
let b1_2 = abs(b1_3 - (c1_2 gt half))
let b1_1 = abs(b1_2 - (c1_1 gt half))
let b1_0 = abs(b1_1 - (c1_0 gt half))
let code1 = 64*b1_6 + 32*b1_5 + 16*b1_4 + 8*b1_3 + 4*b1_2 + 2*b1_1 + b1_0
let code1_gray = 64*(c1_6 gt half) + 32*(c1_5 gt half) + 16*(c1_4 gt half) + 8*(c1_3 gt half) + 4*(c1_2 gt half) + 2*(c1_1 gt half) + (c1_0 gt half)
let b2_6 = c2_6 gt half
let b2_5 = abs(b2_6 - (c2_5 gt half))
let b2_4 = abs(b2_5 - (c2_4 gt half))
let b2_3 = abs(b2_4 - (c2_3 gt half))
let b2_2 = abs(b2_3 - (c2_2 gt half))
let b2_1 = abs(b2_2 - (c2_1 gt half))
let b2_0 = abs(b2_1 - (c2_0 gt half))
let code2 = 64*b2_6 + 32*b2_5 + 16*b2_4 + 8*b2_3 + 4*b2_2 + 2*b2_1 + b2_0
let code2_gray = 64*(c2_6 gt half) + 32*(c2_5 gt half) + 16*(c2_4 gt half) + 8*(c2_3 gt half) + 4*(c2_2 gt half) + 2*(c2_1 gt half) + (c2_0 gt half)
let hit1 = h1 gt half
let hit2 = h2 gt half
let code1_expected = 12
let code2_expected = 115

print event_to_stop1_ns charge1_width_ns charge1_offset_ps
print event_to_stop2_ns charge2_width_ns charge2_offset_ps
print reset1_release_edge park1_low_edge reset_ref_low_edge charge_ref_high_edge
print charge_ref_low_edge park1_high_edge reset1_high_edge
print code1 code1_gray code1_expected hit1
print code2 code2_gray code2_expected hit2
.endc
.end
