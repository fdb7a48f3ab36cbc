* Pestac comparator offset bench: threshold of each stage's path under a slow reference sweep

.include ../spice/comparator.spice
.include ../spice/clock_buffer.spice

* The first strobes after unparking may decide high before the pair has settled (the logic reads COMP
* from edge 9 on), so the threshold is taken from the first rise 20 ns into the sweep.
* The reference steps 0.15 mV per strobe from 20 mV below the held level to 4 mV above it, so the ramp lag
* that the lead current cancels in operation is absent here and the mean shows that lead current alone.
.param level=0.3
.param period=6.25n
.param sweep=1u
.param t_start_1=20.3n
.param t_start_2={t_start_1 + sweep + 50n}

* supplies and bias
vdda vdda 0 {vdd}
ibias 0 vbn 625n
xn_bias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* held levels through the array's route
vlevel level 0 {level}
rlevel1 level vo1 1k
rlevel2 level vo2 1k
xcs1 vo1 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcs2 vo2 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* reference sweep, once for each stage
vsweep sweep 0 pwl(0 {level-20m} {t_start_1} {level-20m} {t_start_1+sweep} {level+4m}
+ {t_start_2} {level-20m} {t_start_2+sweep} {level+4m})
rsweep sweep vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* clock, 160 MHz, rising at 0.3 ns + k·period
vclk clk_source 0 pulse(0 {vdd} 0.25n 100p 100p 3.025n {period})
rclk clk_source clk 100
cw_clk clk 0 10f

* stage 1 converts, then stage 2
vpark1 park1_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 {t_start_1+sweep} 0 {t_start_1+sweep+0.1n} {vdd})
vpark2 park2_source 0 pwl(0 {vdd} {t_start_2-10n} {vdd} {t_start_2-9.9n} 0)
rpark1 park1_source park1 2k
rpark2 park2_source park2 2k

xclock vdda 0 clk park1 park2 strobe window clock_buffer
* the lead current steered onto the selected pair, as while the reference ramps
vramp ramp_source 0 {vdd}
vramp_b ramp_b_source 0 0
rramp ramp_source ramp 500
rramp_b ramp_b_source ramp_b 500
xcmp vdda 0 vbn vo1 vo2 vref strobe park1 park2 window ramp ramp_b comp comparator
cw_strobe strobe 0 15f
cw_window window 0 5f
cw_comp comp 0 10f

.control
set num_threads=1
save v(vdda) v(comp) v(vref) v(vo1) v(vo2)
let period = 6.25e-9
let sweep = 1e-6
let t_start_1 = 20.3e-9
let t_start_2 = t_start_1 + sweep + 50e-9
let t_stop = t_start_2 + sweep
tran 50p $&t_stop 0 100p
let half = v(vdda)[0]/2
foreach stage 1 2
  if $stage = 1
    let t_start = t_start_1
  else
    let t_start = t_start_2
  end
  let t_comp = -1
  let t_settled = t_start + 20e-9
  meas tran t_comp when v(comp)=$&half rise=1 td=$&t_settled
  if t_comp < t_settled
    echo "error: no decision on stage $stage"
    continue
  end
  let t_strobe = 0.3e-9 + floor((t_comp - 0.3e-9)/period)*period
  meas tran vref_strobe find v(vref) at=$&t_strobe
  meas tran held_strobe find v(vo$stage) at=$&t_strobe
  let threshold = (vref_strobe - held_strobe)*1000
  echo "threshold_mv_stage{$stage} = $&threshold"
end
.endc
