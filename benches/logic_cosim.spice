* Conversion-control logic in Icarus through d_cosim

.subckt pestac_logic EVENT STOP CLK FRAME RST_N COMP CHARGE1 CHARGE2 CHARGE_REF RESET1 RESET2 RESET_REF PARK1 PARK2 CODE1_0 CODE1_1 CODE1_2 CODE1_3 CODE1_4 CODE1_5 CODE1_6 CODE2_0 CODE2_1 CODE2_2 CODE2_3 CODE2_4 CODE2_5 CODE2_6 HIT1 HIT2

* input thresholds
ainputs [EVENT STOP CLK FRAME RST_N COMP]
+ [d_event d_stop d_clk d_frame d_rst_n d_comp] logic_input
.model logic_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* Icarus model
* d_cosim puts the first node of each list on the top bit of the bench's
* vector, so the lists run from the top bit down; its output delay defaults
* to 1 ns and is set to the 1 ps floor here.
alogic [d_event d_stop d_clk d_frame d_rst_n d_comp]
+ [d_charge1 d_charge2 d_charge_ref d_reset1 d_reset2 d_reset_ref d_park1 d_park2
+ d_code1_6 d_code1_5 d_code1_4 d_code1_3 d_code1_2 d_code1_1 d_code1_0 d_code2_6
+ d_code2_5 d_code2_4 d_code2_3 d_code2_2 d_code2_1 d_code2_0 d_hit1 d_hit2] logic_model
.model logic_model d_cosim delay=1p simulation="ivlng" sim_args=["$ROOT/build/rtl/pestac_bench.vvp"]

* output drivers
aoutputs [d_charge1 d_charge2 d_charge_ref d_reset1 d_reset2 d_reset_ref d_park1 d_park2
+ d_code1_6 d_code1_5 d_code1_4 d_code1_3 d_code1_2 d_code1_1 d_code1_0 d_code2_6
+ d_code2_5 d_code2_4 d_code2_3 d_code2_2 d_code2_1 d_code2_0 d_hit1 d_hit2]
+ [a_charge1 a_charge2 a_charge_ref a_reset1 a_reset2 a_reset_ref a_park1 a_park2
+ a_code1_6 a_code1_5 a_code1_4 a_code1_3 a_code1_2 a_code1_1 a_code1_0 a_code2_6
+ a_code2_5 a_code2_4 a_code2_3 a_code2_2 a_code2_1 a_code2_0 a_hit1 a_hit2] logic_output
.model logic_output dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* cell output resistance
rcharge1 a_charge1 CHARGE1 2k
rcharge2 a_charge2 CHARGE2 2k
rcharge_ref a_charge_ref CHARGE_REF 2k
rreset1 a_reset1 RESET1 2k
rreset2 a_reset2 RESET2 2k
rreset_ref a_reset_ref RESET_REF 2k
rpark1 a_park1 PARK1 2k
rpark2 a_park2 PARK2 2k
rcode1_6 a_code1_6 CODE1_6 2k
rcode1_5 a_code1_5 CODE1_5 2k
rcode1_4 a_code1_4 CODE1_4 2k
rcode1_3 a_code1_3 CODE1_3 2k
rcode1_2 a_code1_2 CODE1_2 2k
rcode1_1 a_code1_1 CODE1_1 2k
rcode1_0 a_code1_0 CODE1_0 2k
rcode2_6 a_code2_6 CODE2_6 2k
rcode2_5 a_code2_5 CODE2_5 2k
rcode2_4 a_code2_4 CODE2_4 2k
rcode2_3 a_code2_3 CODE2_3 2k
rcode2_2 a_code2_2 CODE2_2 2k
rcode2_1 a_code2_1 CODE2_1 2k
rcode2_0 a_code2_0 CODE2_0 2k
rhit1 a_hit1 HIT1 2k
rhit2 a_hit2 HIT2 2k
.ends
