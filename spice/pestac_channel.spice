* Pestac channel: ramp core, comparator, gate drivers and clock buffer
.include ramp_core.spice
.include comparator.spice
.include gate_driver.spice
.include clock_buffer.spice

.subckt pestac_channel VDDA VSSA IREF CLK CHARGE1 CHARGE2 CHARGE_REF RESET1 RESET2 RESET_REF PARK1 PARK2 COMP

* ramp core
xcore VDDA VSSA IREF charge1_gate charge1_gate_b charge2_gate charge2_gate_b charge_ref_gate charge_ref_gate_b
+ reset1_gate reset2_gate reset_ref_gate vo1 vo2 vref vbn ramp_core

* gate drivers
xcharge1 VDDA VSSA CHARGE1 charge1_gate charge1_gate_b gate_driver
xcharge2 VDDA VSSA CHARGE2 charge2_gate charge2_gate_b gate_driver
xcharge_ref VDDA VSSA CHARGE_REF charge_ref_gate charge_ref_gate_b gate_driver
xreset1 VDDA VSSA RESET1 reset1_gate reset1_gate_b gate_driver
xreset2 VDDA VSSA RESET2 reset2_gate reset2_gate_b gate_driver
xreset_ref VDDA VSSA RESET_REF reset_ref_gate reset_ref_gate_b gate_driver

* clock and comparator
xclock VDDA VSSA CLK PARK1 PARK2 strobe window clock_buffer
xcomparator VDDA VSSA vbn vo1 vo2 vref strobe PARK1 PARK2 window charge_ref_gate charge_ref_gate_b COMP comparator

* estimated wire loads
* 60 um of metal 1/2 from each driver to its switch cell, about 0.1 fF/um
cw_charge1 charge1_gate VSSA 6f
cw_charge1_b charge1_gate_b VSSA 6f
cw_charge2 charge2_gate VSSA 6f
cw_charge2_b charge2_gate_b VSSA 6f
cw_charge_ref charge_ref_gate VSSA 6f
cw_charge_ref_b charge_ref_gate_b VSSA 6f
cw_reset1 reset1_gate VSSA 6f
cw_reset2 reset2_gate VSSA 6f
cw_reset_ref reset_ref_gate VSSA 6f
* 50 um from the cap array to the comparator inputs, placed beside it
cw_vo1 vo1 VSSA 5f
cw_vo2 vo2 VSSA 5f
cw_vref vref VSSA 5f
* 100 um from the reference's gate driver to the comparator's lead and feed switches
cw_lead charge_ref_gate VSSA 10f
cw_lead_b charge_ref_gate_b VSSA 10f
* 150 um of clock route to the latch
cw_strobe strobe VSSA 15f
* 50 um from the clock buffer's window gate to the output latch's clear
cw_window window VSSA 5f
.ends pestac_channel
