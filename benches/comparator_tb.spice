* Pestac comparator bench: held-node move, offset and decision delay through the conversion frame

.include ../spice/comparator.spice
.include ../spice/clock_buffer.spice

* Each level is converted twice, by stage 1 in frame A and by stage 2 in frame B, on the frame's edge numbers:
* charge ends at edge 2, unpark at edge 4, RESET_REF released and the ramp started at edge 7. A frame is cut
* short about 40 ns after the crossing, which the comparator cannot tell from edge 138.
.param level=0.3
.param period=6.25n
.param slope=0.625e6
.param logic=0.3n
.param edge0=50.3n
.param strobes={ceil((1.15*level/slope + 40n)/period)}
.param t_unpark_a={edge0 + 4*period + logic}
.param t_ramp_a={edge0 + 7*period + logic}
.param t_park_a={edge0 + (7 + strobes)*period + logic}
.param edge0_b={edge0 + (23 + strobes)*period}
.param t_unpark_b={edge0_b + 4*period + logic}
.param t_ramp_b={edge0_b + 7*period + logic}
.param t_park_b={edge0_b + (7 + strobes)*period + logic}

* supplies and bias
vdda vdda 0 {vdd}
ibias 0 vbn 625n
xn_bias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* held capacitors, each charged to the level while its pair is parked
vlevel charge_level 0 {level}
vcharge1 charge1 0 pwl(0 1 {edge0+2*period+logic} 1 {edge0+2*period+logic+0.1n} 0)
vcharge2 charge2 0 pwl(0 1 {edge0_b+2*period+logic} 1 {edge0_b+2*period+logic+0.1n} 0)
s1 charge_level vo1 charge1 0 hold_switch
s2 charge_level vo2 charge2 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
xcs1 vo1 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcs2 vo2 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
* 5 fF each: route from the array
cw_vo1 vo1 0 5f
cw_vo2 vo2 0 5f

* reference: IbiasP on 4·Cs from edge 7, four reset units until then
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
iramp 0 vref pwl(0 0 {t_ramp_a} 0 {t_ramp_a+0.1n} 625n {t_park_a} 625n {t_park_a+0.1n} 0
+ {t_ramp_b} 0 {t_ramp_b+0.1n} 625n {t_park_b} 625n {t_park_b+0.1n} 0)
vreset reset_ref_source 0 pwl(0 {vdd} {t_ramp_a} {vdd} {t_ramp_a+0.1n} 0 {t_park_a} 0 {t_park_a+0.1n} {vdd}
+ {t_ramp_b} {vdd} {t_ramp_b+0.1n} 0 {t_park_b} 0 {t_park_b+0.1n} {vdd})
rreset reset_ref_source reset_ref 500
xmr1 vref reset_ref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2 vref reset_ref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr3 vref reset_ref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr4 vref reset_ref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 5 fF: route from the array
cw_vref vref 0 5f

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
xcmp vdda 0 vbn vo1 vo2 vref strobe park1 park2 window comp comparator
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
let edge0 = 50.3e-9
let failures = 0
let worst_error = 0
let worst_delay = 0
foreach lev 0.05 0.3 0.56
  alterparam level = $lev
  reset
  save v(vdda) v(comp) v(vref) v(vo1) v(vo2) v(xcmp.drain_held) v(xcmp.drain_ref) i(vdda)
  let level = $lev
  let tag = floor(level*1000 + 0.5)
  let strobes = ceil((1.15*level/slope + 40e-9)/period)
  let edge0_b = edge0 + (23 + strobes)*period
  let t_park_a = edge0 + (7 + strobes)*period + 0.3e-9
  let t_stop = edge0_b + (9 + strobes)*period
  tran 20p $&t_stop 0 50p
  let half = v(vdda)[0]/2
  let preamp = v(xcmp.drain_held) - v(xcmp.drain_ref)

  foreach pair 1 2
    if $pair = 1
      let frame = edge0
    else
      let frame = edge0_b
    end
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

    * held node: end of the charge, first strobe, decision
    let t_end = t_unpark - 1e-9
    let t_first = frame + 8*period - 0.05e-9
    meas tran held_end find v(vo$pair) at=$&t_end
    meas tran held_first find v(vo$pair) at=$&t_first
    meas tran held_high find v(vo$pair) at=$&t_high
    meas tran held_low find v(vo$pair) at=$&t_low
    meas tran ripple_max max v(vo$pair) from=$&t_first to=$&t_high
    meas tran ripple_min min v(vo$pair) from=$&t_first to=$&t_high

    * threshold: preamplifier output just before the two strobes around the crossing, interpolated
    let t_sample_high = t_high - 0.03e-9
    let t_sample_low = t_low - 0.03e-9
    meas tran out_high find preamp at=$&t_sample_high
    meas tran out_low find preamp at=$&t_sample_low
    meas tran vref_high find v(vref) at=$&t_sample_high
    meas tran vref_low find v(vref) at=$&t_sample_low
    let above_high = vref_high - held_high
    let above_low = vref_low - held_low
    if out_high <= out_low
      echo "failure: preamplifier output does not rise across the crossing on pair $pair at level $lev"
      let failures = failures + 1
      continue
    end
    let fraction = -out_low/(out_high - out_low)
    let offset = (above_low + fraction*(above_high - above_low))*1000
    * The latch must agree with the preamplifier. Where it does not, the offset is only known to lie between
    * the reference's lead at the two strobes, which are printed as well.
    if fraction < 0
      echo "note: the latch decided low after the preamplifier crossed, on pair $pair at level $lev"
    end
    if fraction > 1
      echo "note: the latch decided high before the preamplifier crossed, on pair $pair at level $lev"
    end
    let bracket_low = above_low*1000
    let bracket_high = above_high*1000
    echo "lead_low_strobe_mv_p{$pair}_l{$&tag} = $&bracket_low"
    echo "lead_high_strobe_mv_p{$pair}_l{$&tag} = $&bracket_high"

    let move = (held_high - held_end)*1000
    let strobe_move = (held_high - held_first)*1000
    let ripple = (ripple_max - ripple_min)*1000
    let error = move + offset
    echo "move_mv_p{$pair}_l{$&tag} = $&move"
    echo "strobe_move_mv_p{$pair}_l{$&tag} = $&strobe_move"
    echo "ripple_mv_p{$pair}_l{$&tag} = $&ripple"
    echo "offset_mv_p{$pair}_l{$&tag} = $&offset"
    echo "error_mv_p{$pair}_l{$&tag} = $&error"
    echo "delay_ps_p{$pair}_l{$&tag} = $&delay"
    if abs(error) > worst_error
      let worst_error = abs(error)
    end
    if delay > worst_delay
      let worst_delay = delay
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
end

echo "error_mv_worst = $&worst_error"
echo "delay_ps_worst = $&worst_delay"
echo "failures = $&failures"
.endc
