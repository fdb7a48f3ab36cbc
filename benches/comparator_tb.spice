* Pestac comparator bench: offset and kickback over five held levels, clear between conversions

.include ../spice/comparator.spice
.include ../spice/clock_buffer.spice

.param level=0.3
.param period=6.25n
.param slope=6.24e5
.param t_open=40n
.param t_unpark1=50.3n
.param t_park1={period*ceil((t_unpark1 + level/slope + 40n)/period) + 0.3n}
.param t_unpark2={t_park1 + 50n}
.param t_park2={t_unpark2 + period*ceil((level/slope + 40n)/period)}

* supplies and bias
vdda vdda 0 {vdd}
ibias 0 vbn 625n
xn_bias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* held capacitors, charged to the level until t_open
vlevel charge_level 0 {level}
vcharge charge 0 pwl(0 1 {t_open} 1 {t_open+0.1n} 0)
s1 charge_level vo1 charge 0 hold_switch
s2 charge_level vo2 charge 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
xcs1 vo1 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcs2 vo2 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* clock, 160 MHz
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 3.025n {period})
rclk clk_source clk 100
* 5 fF: CLK pin route
cw_clk clk 0 5f
xclock vdda 0 clk park1 park2 strobe clock_buffer
* 15 fF: clock route to the latch
cw_strobe strobe 0 15f

* reference ramp, 3.9 mV per clock period from 0 V in each conversion
vramp ramp 0 pwl(0 0 {t_unpark1} 0 {t_park1} {(t_park1-t_unpark1)*slope} {t_park1+0.1n} 0
+ {t_unpark2} 0 {t_park2} {(t_park2-t_unpark2)*slope} {t_park2+0.1n} 0)
rramp ramp vref 1k
* 20 fF: VREF route to both pairs
cw_vref vref 0 20f

* park controls, changed 0.3 ns after a clock edge as from the logic's flip-flops
vpark1 park1_source 0 pwl(0 {vdd} {t_unpark1} {vdd} {t_unpark1+0.1n} 0 {t_park1} 0 {t_park1+0.1n} {vdd})
vpark2 park2_source 0 pwl(0 {vdd} {t_unpark2} {vdd} {t_unpark2+0.1n} 0 {t_park2} 0 {t_park2+0.1n} {vdd})
rpark1 park1_source park1 2k
rpark2 park2_source park2 2k

* device under test, COMP into a flip-flop input
xcmp vdda 0 vbn vo1 vo2 vref strobe park1 park2 comp comparator
* 8 fF: COMP route and the flip-flop's D input
cw_comp comp 0 8f

.control
let period = 6.25e-9
let slope = 6.24e5
let supply = 0
let worst_delay = 0
let least_delay = 1
let failures = 0
foreach lev 0.05 0.15 0.3 0.45 0.56
  alterparam level = $lev
  reset
  save v(vdda) v(comp) v(vref) v(vo1) v(vo2) v(clk) v(strobe) i(vdda)
  save v(xcmp.xstage1.source) v(xcmp.xstage2.source)
  save @m.xcmp.xstage1.xp_tail.msky130_fd_pr__pfet_01v8[id] @m.xcmp.xstage2.xp_tail.msky130_fd_pr__pfet_01v8[id]
  let level = $lev
  let tag = floor(level*1000 + 0.5)
  let t_unpark1 = 50.3e-9
  let t_park1 = period*ceil((t_unpark1 + level/slope + 40e-9)/period) + 0.3e-9
  let t_unpark2 = t_park1 + 50e-9
  let t_park2 = t_unpark2 + period*ceil((level/slope + 40e-9)/period)
  let t_stop = t_park2 + 20e-9
  tran 20p $&t_stop 0 20p
  let half = v(vdda)[0]/2

  * one conversion on each pair
  foreach pair 1 2
    if $pair = 1
      let t_unpark = t_unpark1
      let t_park = t_park1
    else
      let t_unpark = t_unpark2
      let t_park = t_park2
    end
    let t_comp = -1
    meas tran t_comp when v(comp)=$&half rise=1 td=$&t_unpark
    if t_comp < t_unpark
      echo "failure: no decision on pair $pair at level $lev"
      let failures = failures + 1
      continue
    end
    let t_strobe = floor((t_comp - 0.05e-9)/period)*period + 0.05e-9
    let t_before = t_unpark - 1e-9
    meas tran vref_strobe find v(vref) at=$&t_strobe
    meas tran held_strobe find v(vo$pair) at=$&t_strobe
    meas tran held_before find v(vo$pair) at=$&t_before
    let offset = (vref_strobe - level)*1000
    let residual = (vref_strobe - held_strobe)*1000
    let kick = (held_strobe - held_before)*1000
    let delay = (t_comp - t_strobe)*1e12
    if delay > worst_delay
      let worst_delay = delay
    end
    if delay < least_delay*1e12
      let least_delay = delay*1e-12
    end
    echo "offset_mv_p{$pair}_l{$&tag} = $&offset"
    echo "offset_to_held_mv_p{$pair}_l{$&tag} = $&residual"
    echo "kickback_mv_p{$pair}_l{$&tag} = $&kick"
    echo "comp_delay_ps_p{$pair}_l{$&tag} = $&delay"

    * tail at the crossing
    if level > 0.55
      if $pair = 1
        meas tran tail_current find @m.xcmp.xstage1.xp_tail.msky130_fd_pr__pfet_01v8[id] at=$&t_strobe
        meas tran tail_source find v(xcmp.xstage1.source) at=$&t_strobe
      else
        meas tran tail_current find @m.xcmp.xstage2.xp_tail.msky130_fd_pr__pfet_01v8[id] at=$&t_strobe
        meas tran tail_source find v(xcmp.xstage2.source) at=$&t_strobe
      end
      let tail_ua = abs(tail_current)*1e6
      let tail_vds = v(vdda)[0] - tail_source
      echo "tail_current_ua_p{$pair} = $&tail_ua"
      echo "tail_vds_v_p{$pair} = $&tail_vds"
    end
  end

  * clear between conversions and a clean start on pair 2
  let clear_from = t_park1 + 2e-9
  let first_strobes = t_unpark2 + 30e-9
  meas tran comp_parked max v(comp) from=$&clear_from to=$&t_unpark2
  meas tran comp_start max v(comp) from=$&t_unpark2 to=$&first_strobes
  echo "comp_max_parked_v_l{$&tag} = $&comp_parked"
  echo "comp_max_first_strobes_p2_v_l{$&tag} = $&comp_start"
  if comp_parked > 0.1
    let failures = failures + 1
  end
  if comp_start > 0.1
    let failures = failures + 1
  end

  * supply and clock buffer
  meas tran supply_run avg i(vdda) from=0 to=$&t_stop
  let supply_ua = -supply_run*1e6
  echo "vdda_current_ua_l{$&tag} = $&supply_ua"
end

meas tran clk_pin when v(clk)=$&half rise=2
meas tran clk_latch when v(strobe)=$&half rise=2
let clock_delay = (clk_latch - clk_pin)*1e12
echo "clock_buffer_delay_ps = $&clock_delay"
let least_delay_ps = least_delay*1e12
echo "comp_delay_ps_max = $&worst_delay"
echo "comp_delay_ps_min = $&least_delay_ps"
echo "failures = $&failures"
.endc
