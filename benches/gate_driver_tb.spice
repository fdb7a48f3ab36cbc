* Pestac gate driver bench: delay and skew into the switch gates and into the reset gate

.include ../spice/gate_driver.spice

vdda vdda 0 {vdd}
vswitch switch_node 0 1.0

* logic cell drive, 100 ps edges through 2 kOhm
vin in_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rin_switch in_source in_switch 2k
rin_reset in_source in_reset 2k

* driver into the charge switches: OUT to Mp2 and Mp3, OUT_B to Mp1, drawn at L = 0.25 um
xswitch_driver vdda 0 in_switch out_switch out_b_switch gate_driver
xmp2 switch_node out_switch switch_node vdda sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp3 switch_node out_switch switch_node vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 switch_node out_b_switch switch_node vdda sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 6 fF each: 60 um of route to the switch cell
cw_out_switch out_switch 0 6f
cw_out_b_switch out_b_switch 0 6f

* driver into the reference reset: OUT to its four reset units
xreset_driver vdda 0 in_reset out_reset out_b_reset gate_driver
xmreset1 0 out_reset 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmreset2 0 out_reset 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmreset3 0 out_reset 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmreset4 0 out_reset 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* route to the reset switches, and a stub on the unused OUT_B
cw_out_reset out_reset 0 6f
cw_out_b_reset out_b_reset 0 5f

.control
save v(vdda) v(in_switch) v(out_switch) v(out_b_switch) v(in_reset) v(out_reset) v(out_b_reset)
tran 2p 12n
let half = v(vdda)[0]/2
let worst_skew = 0
let worst_asymmetry = 0
foreach load switch reset
  meas tran in_rise when v(in_{$load})=$&half rise=1
  meas tran in_fall when v(in_{$load})=$&half fall=1
  meas tran out_rise when v(out_{$load})=$&half rise=1
  meas tran out_fall when v(out_{$load})=$&half fall=1
  meas tran out_b_fall when v(out_b_{$load})=$&half fall=1
  meas tran out_b_rise when v(out_b_{$load})=$&half rise=1
  let delay_out_rise = (out_rise - in_rise)*1e12
  let delay_out_b_fall = (out_b_fall - in_rise)*1e12
  let delay_out_fall = (out_fall - in_fall)*1e12
  let delay_out_b_rise = (out_b_rise - in_fall)*1e12
  let skew_in_rise = delay_out_rise - delay_out_b_fall
  let skew_in_fall = delay_out_fall - delay_out_b_rise
  let asymmetry = delay_out_rise - delay_out_fall
  echo "delay_ps_{$load}_in_rise_out = $&delay_out_rise"
  echo "delay_ps_{$load}_in_rise_out_b = $&delay_out_b_fall"
  echo "delay_ps_{$load}_in_fall_out = $&delay_out_fall"
  echo "delay_ps_{$load}_in_fall_out_b = $&delay_out_b_rise"
  echo "skew_ps_{$load}_in_rise = $&skew_in_rise"
  echo "skew_ps_{$load}_in_fall = $&skew_in_fall"
  echo "rise_fall_asymmetry_ps_{$load} = $&asymmetry"
  if abs(skew_in_rise) > worst_skew
    let worst_skew = abs(skew_in_rise)
  end
  if abs(skew_in_fall) > worst_skew
    let worst_skew = abs(skew_in_fall)
  end
  if abs(asymmetry) > worst_asymmetry
    let worst_asymmetry = abs(asymmetry)
  end
end
echo "skew_ps_worst = $&worst_skew"
echo "rise_fall_asymmetry_ps_worst = $&worst_asymmetry"
.endc
