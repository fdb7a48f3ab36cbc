* Pestac comparator bench: decision against unloaded copies of Cs and 4·Cs through the conversion frame

.include ../spice/comparator.spice
.include ../spice/clock_buffer.spice

* Each level is converted twice, by stage 1 in frame A and by stage 2 in frame B, on the frame's edge numbers.
* The stage's current charges Cs at 25 V/us and stops at edge 3, the last edge at which a charge can end
* before its pair unparks at edge 4. RESET_REF is released and the ramp started at edge 7. A frame is cut
* short about 40 ns after the crossing, which the comparator cannot tell from edge 138.
* Cs, 4·Cs and their unloaded copies take the same currents and resets, so a copy holds the voltage that
* its capacitor would reach with no comparator on it.
.param level=0.3
.param period=6.25n
.param slope=0.625e6
.param charge_slope=25e6
.param logic=0.3n
.param edge0=50.3n
.param strobes={ceil((1.15*level/slope + 40n)/period)}
.param t_charge_a={edge0 + 3*period + logic}
.param t_unpark_a={edge0 + 4*period + logic}
.param t_ramp_a={edge0 + 7*period + logic}
.param t_park_a={edge0 + (7 + strobes)*period + logic}
.param edge0_b={edge0 + (23 + strobes)*period}
.param t_charge_b={edge0_b + 3*period + logic}
.param t_unpark_b={edge0_b + 4*period + logic}
.param t_ramp_b={edge0_b + 7*period + logic}
.param t_park_b={edge0_b + (7 + strobes)*period + logic}
.param t_release_a={t_charge_a - level/charge_slope - 5n}
.param t_release_b={t_charge_b - level/charge_slope - 5n}

* The charge current follows the MIM corner, so every corner converts the same three held levels.
.param charge_current={charge_slope*(sw_cap_mim_ca*(11.2 + sw_cap_mim_dw*1e6)**2 + 5f)}
.param ramp_current={slope*(sw_cap_mim_ca*(22.4 + sw_cap_mim_dw*1e6)**2 + 5f)}

* supplies and bias
vdda vdda 0 {vdd}
ibias 0 vbn 625n
xn_bias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* held capacitors and their copies
icharge1 0 vo1 pwl(0 0 {t_charge_a-level/charge_slope} 0 {t_charge_a-level/charge_slope+0.05n} {charge_current}
+ {t_charge_a} {charge_current} {t_charge_a+0.05n} 0)
icharge1_copy 0 vo1_copy pwl(0 0 {t_charge_a-level/charge_slope} 0 {t_charge_a-level/charge_slope+0.05n} {charge_current}
+ {t_charge_a} {charge_current} {t_charge_a+0.05n} 0)
icharge2 0 vo2 pwl(0 0 {t_charge_b-level/charge_slope} 0 {t_charge_b-level/charge_slope+0.05n} {charge_current}
+ {t_charge_b} {charge_current} {t_charge_b+0.05n} 0)
icharge2_copy 0 vo2_copy pwl(0 0 {t_charge_b-level/charge_slope} 0 {t_charge_b-level/charge_slope+0.05n} {charge_current}
+ {t_charge_b} {charge_current} {t_charge_b+0.05n} 0)
vreset1 reset1_source 0 pwl(0 {vdd} {t_release_a} {vdd} {t_release_a+0.1n} 0)
vreset2 reset2_source 0 pwl(0 {vdd} {t_release_b} {vdd} {t_release_b+0.1n} 0)
rreset1 reset1_source reset1 500
rreset2 reset2_source reset2 500
xmr_vo1 vo1 reset1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr_vo1_copy vo1_copy reset1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr_vo2 vo2 reset2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr_vo2_copy vo2_copy reset2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcs1 vo1 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcs1_copy vo1_copy 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcs2 vo2 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcs2_copy vo2_copy 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
* 5 fF each: route from the array
cw_vo1 vo1 0 5f
cw_vo1_copy vo1_copy 0 5f
cw_vo2 vo2 0 5f
cw_vo2_copy vo2_copy 0 5f

* reference and its copy: IbiasP on 4·Cs from edge 7, four reset units until then
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcref_copy vref_copy 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
iramp 0 vref pwl(0 0 {t_ramp_a} 0 {t_ramp_a+0.1n} {ramp_current} {t_park_a} {ramp_current} {t_park_a+0.1n} 0
+ {t_ramp_b} 0 {t_ramp_b+0.1n} {ramp_current} {t_park_b} {ramp_current} {t_park_b+0.1n} 0)
iramp_copy 0 vref_copy pwl(0 0 {t_ramp_a} 0 {t_ramp_a+0.1n} {ramp_current} {t_park_a} {ramp_current} {t_park_a+0.1n} 0
+ {t_ramp_b} 0 {t_ramp_b+0.1n} {ramp_current} {t_park_b} {ramp_current} {t_park_b+0.1n} 0)
vreset reset_ref_source 0 pwl(0 {vdd} {t_ramp_a} {vdd} {t_ramp_a+0.1n} 0 {t_park_a} 0 {t_park_a+0.1n} {vdd}
+ {t_ramp_b} {vdd} {t_ramp_b+0.1n} 0 {t_park_b} 0 {t_park_b+0.1n} {vdd})
rreset reset_ref_source reset_ref 500
xmr1 vref reset_ref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2 vref reset_ref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr3 vref reset_ref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr4 vref reset_ref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr1_copy vref_copy reset_ref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2_copy vref_copy reset_ref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr3_copy vref_copy reset_ref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr4_copy vref_copy reset_ref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 5 fF: route from the array
cw_vref vref 0 5f
cw_vref_copy vref_copy 0 5f

* clock, 160 MHz, rising at edge0 + k·period
vclk clk_source 0 pulse(0 {vdd} 0.25n 100p 100p 3.025n {period})
rclk clk_source clk 100
* 10 fF: CLK pin and route
cw_clk clk 0 10f

* park controls, 0.3 ns after a clock edge as from the logic's flip-flops (so are the charge end, reset and ramp)
vpark1 park1_source 0 pwl(0 {vdd} {t_unpark_a} {vdd} {t_unpark_a+0.1n} 0 {t_park_a} 0 {t_park_a+0.1n} {vdd})
vpark2 park2_source 0 pwl(0 {vdd} {t_unpark_b} {vdd} {t_unpark_b+0.1n} 0 {t_park_b} 0 {t_park_b+0.1n} {vdd})
rpark1 park1_source park1 2k
rpark2 park2_source park2 2k
* 5 fF each: logic routes
cw_park1 park1 0 5f
cw_park2 park2 0 5f

* device under test, loaded as in the channel
xclock vdda 0 clk park1 park2 strobe window clock_buffer
* lead steering, from the reference's gate driver with the ramp's current
vramp ramp_source 0 pwl(0 0 {t_ramp_a} 0 {t_ramp_a+0.1n} {vdd} {t_park_a} {vdd} {t_park_a+0.1n} 0
+ {t_ramp_b} 0 {t_ramp_b+0.1n} {vdd} {t_park_b} {vdd} {t_park_b+0.1n} 0)
vramp_b ramp_b_source 0 pwl(0 {vdd} {t_ramp_a} {vdd} {t_ramp_a+0.1n} 0 {t_park_a} 0 {t_park_a+0.1n} {vdd}
+ {t_ramp_b} {vdd} {t_ramp_b+0.1n} 0 {t_park_b} 0 {t_park_b+0.1n} {vdd})
rramp ramp_source ramp 500
rramp_b ramp_b_source ramp_b 500
* 10 fF each: route from the gate driver
cw_ramp ramp 0 10f
cw_ramp_b ramp_b 0 10f
xcmp vdda 0 vbn vo1 vo2 vref strobe park1 park2 window ramp ramp_b comp comparator
* 15 fF: clock route to the latch
cw_strobe strobe 0 15f
* 5 fF: window route from the clock buffer
cw_window window 0 5f
* 10 fF: COMP route and the logic's input
cw_comp comp 0 10f

.control
set num_threads=1
let period = 6.25e-9
let slope = 0.625e6
let charge_slope = 25e6
let edge0 = 50.3e-9
let failures = 0
let worst_error = 0
let worst_delay = 0
let worst_tau = 0
let least_margin = 1
foreach lev 0.05 0.3 0.56
  alterparam level = $lev
  reset
  save v(vdda) v(comp) v(vref) v(vref_copy) v(vo1) v(vo2) v(vo1_copy) v(vo2_copy) i(vdda) v(strobe)
  save v(xcmp.drain_held) v(xcmp.drain_ref) v(xcmp.decide_held) v(xcmp.decide_ref) v(xcmp.xpair1.common)
  save @m.xcmp.xpair1.xn_tail.msky130_fd_pr__nfet_01v8[vdsat]
  let level = $lev
  let tag = floor(level*1000 + 0.5)
  let strobes = ceil((1.15*level/slope + 40e-9)/period)
  let edge0_b = edge0 + (23 + strobes)*period
  let t_park_a = edge0 + (7 + strobes)*period + 0.3e-9
  let t_stop = edge0_b + (9 + strobes)*period
  tran 20p $&t_stop 0 50p
  let half = v(vdda)[0]/2
  let preamp = v(xcmp.drain_held) - v(xcmp.drain_ref)
  let split = abs(v(xcmp.decide_held) - v(xcmp.decide_ref))
  let winner = (v(xcmp.decide_held) + v(xcmp.decide_ref) + split)/2
  let tail_margin = v(xcmp.xpair1.common) - @m.xcmp.xpair1.xn_tail.msky130_fd_pr__nfet_01v8[vdsat]

  * tail headroom of pair 1 with both inputs at 0 V, before stage 1's charge
  let t_idle = edge0 + 3*period + 0.3e-9 - level/charge_slope - 1e-9
  meas tran margin_idle find tail_margin at=$&t_idle
  let margin = margin_idle*1000
  echo "tail_margin_mv_l{$&tag} = $&margin"
  if margin_idle < least_margin
    let least_margin = margin_idle
  end

  foreach pair 1 2
    if $pair = 1
      let frame = edge0
    else
      let frame = edge0_b
    end
    let t_charge = frame + 3*period + 0.3e-9
    let t_unpark = frame + 4*period + 0.3e-9
    let t_ramp = frame + 7*period + 0.3e-9

    * decision: the strobe before the first rise of COMP from edge 8 on
    * The strobe cut short by the window at edge 4 may decide before the pair has settled. The logic reads
    * COMP from edge 9, so that decision is reported and not counted.
    let t_counted = frame + 8*period
    meas tran early_high max v(comp) from=$&t_unpark to=$&t_counted
    if early_high > half
      echo "note: COMP high before edge 8 on pair $pair at level $lev"
    end
    let t_comp = -1
    meas tran t_comp when v(comp)=$&half rise=1 td=$&t_counted
    if t_comp < t_counted
      echo "failure: no decision on pair $pair at level $lev"
      let failures = failures + 1
      continue
    end
    let t_high = frame + floor((t_comp - frame)/period)*period
    let t_low = t_high - period
    let delay = (t_comp - t_high)*1e12

    * held node at the end of the charge and at the decision, against its copy
    meas tran held_end find v(vo$pair) at=$&t_charge
    meas tran copy_end find v(vo{$pair}_copy) at=$&t_charge
    meas tran held_high find v(vo$pair) at=$&t_high
    meas tran copy_high find v(vo{$pair}_copy) at=$&t_high
    meas tran held_low find v(vo$pair) at=$&t_low
    meas tran copy_low find v(vo{$pair}_copy) at=$&t_low

    * reference against its copy 12.5 ns into the ramp and at the decision
    let t_start = t_ramp + 12.5e-9
    meas tran vref_start find v(vref) at=$&t_start
    meas tran copy_start find v(vref_copy) at=$&t_start

    * threshold: preamplifier output just before the two strobes around the crossing, interpolated
    let t_sample_high = t_high - 0.03e-9
    let t_sample_low = t_low - 0.03e-9
    meas tran out_high find preamp at=$&t_sample_high
    meas tran out_low find preamp at=$&t_sample_low
    meas tran vref_high find v(vref) at=$&t_sample_high
    meas tran vref_low find v(vref) at=$&t_sample_low
    meas tran ref_copy_high find v(vref_copy) at=$&t_sample_high
    meas tran ref_copy_low find v(vref_copy) at=$&t_sample_low
    if out_high <= out_low
      echo "failure: preamplifier output does not rise across the crossing on pair $pair at level $lev"
      let failures = failures + 1
      continue
    end
    let fraction = -out_low/(out_high - out_low)
    let above_high = vref_high - held_high
    let above_low = vref_low - held_low
    let offset = (above_low + fraction*(above_high - above_low))*1000
    * The latch must agree with the preamplifier. Where it does not, the error is only known to lie between
    * the copies' lead at the two strobes, which are printed as well.
    if fraction < 0
      echo "note: the latch decided low after the preamplifier crossed, on pair $pair at level $lev"
    end
    if fraction > 1
      echo "note: the latch decided high before the preamplifier crossed, on pair $pair at level $lev"
    end
    let copy_above_high = ref_copy_high - copy_high
    let copy_above_low = ref_copy_low - copy_low
    let bracket_low = copy_above_low*1000
    let bracket_high = copy_above_high*1000
    echo "lead_low_strobe_mv_p{$pair}_l{$&tag} = $&bracket_low"
    echo "lead_high_strobe_mv_p{$pair}_l{$&tag} = $&bracket_high"

    * error: the copies' lead at the interpolated crossing, split into held move, reference lag and offset
    let error = (copy_above_low + fraction*(copy_above_high - copy_above_low))*1000
    let move = (held_high - copy_high)*1000
    let lag = (ref_copy_high - vref_high)*1000
    let charge_drop = (copy_end - held_end)*1000
    let start_lag = (copy_start - vref_start)*1000
    echo "charge_drop_mv_p{$pair}_l{$&tag} = $&charge_drop"
    echo "start_lag_mv_p{$pair}_l{$&tag} = $&start_lag"
    echo "move_mv_p{$pair}_l{$&tag} = $&move"
    echo "lag_mv_p{$pair}_l{$&tag} = $&lag"
    echo "offset_mv_p{$pair}_l{$&tag} = $&offset"
    echo "error_mv_p{$pair}_l{$&tag} = $&error"
    echo "delay_ps_p{$pair}_l{$&tag} = $&delay"
    if abs(error) > worst_error
      let worst_error = abs(error)
    end
    if delay > worst_delay
      let worst_delay = delay
    end

    * latch regeneration in the deciding strobe: split growth from 50 to 400 mV, and the winner's sag
    let t_strobe_end = t_high + 3e-9
    let t_split_small = -1
    let t_split_large = -1
    meas tran t_split_small when split=0.05 rise=1 td=$&t_high
    meas tran t_split_large when split=0.4 rise=1 td=$&t_high
    if t_split_small < t_high
      echo "failure: the latch did not split in the deciding strobe on pair $pair at level $lev"
      let failures = failures + 1
      continue
    end
    if t_split_large < t_split_small
      echo "failure: the latch did not split in the deciding strobe on pair $pair at level $lev"
      let failures = failures + 1
      continue
    end
    let tau = (t_split_large - t_split_small)/ln(8)*1e12
    meas tran winner_low min winner from=$&t_high to=$&t_strobe_end
    echo "latch_tau_ps_p{$pair}_l{$&tag} = $&tau"
    echo "winner_low_v_p{$pair}_l{$&tag} = $&winner_low"
    if tau > worst_tau
      let worst_tau = tau
    end
  end

  * output cleared while both pairs are parked
  let clear_from = t_park_a + 2e-9
  let clear_to = edge0_b + 4*period + 0.3e-9
  meas tran comp_parked max v(comp) from=$&clear_from to=$&clear_to
  if comp_parked > 0.1
    echo "failure: COMP high after the first conversion at level $lev"
    let failures = failures + 1
  end

  * supply
  meas tran supply_run avg i(vdda) from=0 to=$&t_stop
  let supply_ua = -supply_run*1e6
  echo "vdda_current_ua_l{$&tag} = $&supply_ua"
  let t_quiet = edge0 - 2e-9
  meas tran supply_idle avg i(vdda) from=10e-9 to=$&t_quiet
  let idle_ua = -supply_idle*1e6
  echo "idle_current_ua_l{$&tag} = $&idle_ua"
end

let least_margin_mv = least_margin*1000
echo "error_mv_worst = $&worst_error"
echo "delay_ps_worst = $&worst_delay"
echo "latch_tau_ps_worst = $&worst_tau"
echo "tail_margin_mv_least = $&least_margin_mv"
echo "failures = $&failures"
.endc
