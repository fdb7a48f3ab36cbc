Pestac channel bench: each stage at 2 ns and 18 ns, on transistors with the logic in Icarus
.include channel_setup.spice
.include channel_photons.spice

* 160-edge frames: a conversion ends at edge 138, so frames of half the operating length convert fully
.param frame_period=1u

.control
option klu
save v(event) v(stop) v(frame) v(charge1) v(charge2) v(code1_0) v(code1_1) v(code1_2) v(code1_3) v(code1_4) v(code1_5) v(code1_6) v(code2_0) v(code2_1) v(code2_2) v(code2_3) v(code2_4) v(code2_5) v(code2_6) v(hit1) v(hit2) v(comp) v(xchan.vo1) v(xchan.vo2) v(xchan.vref)
tran 0.5n 4.96u
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(event) v(stop) v(frame) v(charge1) v(charge2) v(code1_0) v(code1_1) v(code1_2) v(code1_3) v(code1_4) v(code1_5) v(code1_6) v(code2_0) v(code2_1) v(code2_2) v(code2_3) v(code2_4) v(code2_5) v(code2_6) v(hit1) v(hit2)
* for doc/plot_channel.py
wrdata channel_analog.dat v(comp) v(xchan.vo1) v(xchan.vo2) v(xchan.vref)
.endc
.end
