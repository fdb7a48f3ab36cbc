Pestac agreement bench: the linearity bench's delays in 160-edge frames, first part of the model bench's three
.include channel_setup.spice
.include agreement_1_photons.spice

.param frame_period=1u

.control
option klu
save v(event) v(stop) v(frame) v(charge1) v(charge2) v(code1_0) v(code1_1) v(code1_2) v(code1_3) v(code1_4) v(code1_5) v(code1_6) v(code2_0) v(code2_1) v(code2_2) v(code2_3) v(code2_4) v(code2_5) v(code2_6) v(hit1) v(hit2)
tran 0.5n 4.96u
set wr_singlescale
set wr_vecnames
wrdata agreement.dat v(event) v(stop) v(frame) v(charge1) v(charge2) v(code1_0) v(code1_1) v(code1_2) v(code1_3) v(code1_4) v(code1_5) v(code1_6) v(code2_0) v(code2_1) v(code2_2) v(code2_3) v(code2_4) v(code2_5) v(code2_6) v(hit1) v(hit2)
.endc
.end
