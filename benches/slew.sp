first integrator, slew rate of full-scale steps and output range from a slow staircase
* The staircase of cycles 28 to 119 is walked for the output range.
.csparam tstop = 127.4u
.include benches/slew_steps.sp

.control
* OUTPUT RANGE
* A side's range ends where its step differs by 0.35 % from its step at the common mode. That
* error is 1/(A beta) for A = 54 dB, the gain row, with beta = 0.57 in the integration phase.
* Each edge is walked outward from the common mode on a staircase that crossed the whole range
* from the other rail, so recovery from the rail and the CMFB's settling after it lie behind
* the common mode: cycles 49 to 83 for the high edge of outp and the low edge of outn, cycles 85
* to 119 for the other two. Each edge is interpolated between the last good step and the first
* bad one. An edge the staircase never passed reads as no range (0 V high, 1.5 V low).
let limit = 0.0035
foreach side p n
  foreach segment 49 85
    let first_k = $segment
    let last_k = first_k + 34

    * STEP AT THE COMMON MODE
    let best = 1
    let mid = first_k
    let k = first_k
    while k <= last_k
      let t_now = 10u + (k + 1)*period - 5n
      let t_prev = t_now - period
      meas tran now find v(out{$side}) at=$&t_now
      meas tran prev find v(out{$side}) at=$&t_prev
      let distance = abs((now + prev)/2 - 0.75)
      if distance < best
        let best = distance
        let mid = k
        let reference = abs(now - prev)
        let rising = now gt prev
      end
      let k = k + 1
    end

    * OUTWARD TO THE EDGE
    let last_level = 0.75
    let last_error = 0
    let level = 0.75
    let edge = 1.5*(1 - rising)
    let k = mid + 1
    while k <= last_k
      let t_now = 10u + (k + 1)*period - 5n
      let t_prev = t_now - period
      meas tran now find v(out{$side}) at=$&t_now
      meas tran prev find v(out{$side}) at=$&t_prev
      let level = (now + prev)/2
      let error = abs(abs(now - prev)/reference - 1)
      if error > limit
        let edge = last_level + (level - last_level)*(limit - last_error)/(error - last_error)
        let k = last_k
      else
        let last_level = level
        let last_error = error
      end
      let k = k + 1
    end
    if rising
      let range_high_{$side} = edge
      let reach_high_{$side} = level
    else
      let range_low_{$side} = edge
      let reach_low_{$side} = level
    end
  end
end

echo "range_low_pos_v = $&range_low_p"
echo "range_high_pos_v = $&range_high_p"
echo "range_low_neg_v = $&range_low_n"
echo "range_high_neg_v = $&range_high_n"
echo "reach_low_pos_v = $&reach_low_p"
echo "reach_high_pos_v = $&reach_high_p"
echo "reach_low_neg_v = $&reach_low_n"
echo "reach_high_neg_v = $&reach_high_n"
.endc
.end
