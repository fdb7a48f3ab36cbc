Pestac comparator in the channel: held-node move and reference lead at each decision, channel bench stimulus
.include channel_setup.spice
.include channel_photons.spice

.param frame_period=1u

.control
option klu
set num_threads=1
save v(vdda) v(comp) v(park1) v(park2) v(xchan.vo1) v(xchan.vo2) v(xchan.vref)
tran 0.5n 4.96u
let half = v(vdda)[0]/2
let period = 6.25e-9
let first_edge = 1.05e-9
let failures = 0

* Each unpark starts a conversion, and each stage converts at least twice in the bench. The decision is the strobe before COMP's first rise from edge 8 on, and
* the reference's lead over the held node there lies between the comparator's offset and one count above it.
foreach stage 1 2
  foreach conversion 1 2
    let t_unpark = -1
    meas tran t_unpark when v(park{$stage})=$&half fall=$conversion
    if t_unpark < 0
      echo "failure: stage $stage has no conversion $conversion"
      let failures = failures + 1
      continue
    end
    let t_counted = t_unpark + 4*period - 1e-9
    let t_comp = -1
    meas tran t_comp when v(comp)=$&half rise=1 td=$&t_counted
    if t_comp < t_counted
      echo "failure: no decision in conversion $conversion of stage $stage"
      let failures = failures + 1
      continue
    end
    let t_strobe = first_edge + floor((t_comp - first_edge)/period)*period
    let t_end = t_unpark - 1e-9
    meas tran held_end find v(xchan.vo{$stage}) at=$&t_end
    meas tran held_decision find v(xchan.vo{$stage}) at=$&t_strobe
    meas tran vref_decision find v(xchan.vref) at=$&t_strobe
    let move = (held_decision - held_end)*1000
    let lead = (vref_decision - held_decision)*1000
    let held = held_end*1000
    echo "held_mv_s{$stage}_c{$conversion} = $&held"
    echo "move_mv_s{$stage}_c{$conversion} = $&move"
    echo "lead_mv_s{$stage}_c{$conversion} = $&lead"
  end
end
echo "failures = $&failures"
.endc
.end
