comparator offset calibration by sign search
* ==============================================================================
* calibration.sp : trim sign search and residual offset
* ==============================================================================
.include $ROOT/build/xschem/comparator.spice
.include $ROOT/benches/controller_delays.inc
.include $ROOT/benches/top_route.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Offsets are trip points, the differential input at which the decision flips.
* The bench command sets process from the corner, which picks the bridges'
* routed times, in ns from the clk pin of the controller.
.param    common    = {vcm}
.param    vd        = 0
.param    code      = 0
.param    code_only = 0
.param    period    = 6.25n
.param    edge      = 50p
.param    clock_rise   = {process < 0 ? routed_ss_clock_rise : process > 0 ? routed_ff_clock_rise : routed_tt_clock_rise}
.param    clock_fall   = {process < 0 ? routed_ss_clock_fall : process > 0 ? routed_ff_clock_fall : routed_tt_clock_fall}
.param    trim_rise    = {process < 0 ? routed_ss_trim_rise : process > 0 ? routed_ff_trim_rise : routed_tt_trim_rise}
.param    trim_fall    = {process < 0 ? routed_ss_trim_fall : process > 0 ? routed_ff_trim_fall : routed_tt_trim_fall}
.param    capture_rise = {process < 0 ? routed_ss_capture_decision_rise : process > 0 ? routed_ff_capture_decision_rise : routed_tt_capture_decision_rise}
.param    capture_fall = {process < 0 ? routed_ss_capture_decision_fall : process > 0 ? routed_ff_capture_decision_fall : routed_tt_capture_decision_fall}

* cmp_clk of the sign search, falling and rising at its routed times after
* each edge of clk, the first at 0
.param    clock_start = {period/2+clock_fall-edge/2}
.param    clock_low   = {period/2-clock_fall+clock_rise-edge}

.csparam  half         = {vdd/2}
.csparam  supply       = {vdd}
.csparam  centre       = {vcm}
.csparam  stop_at_code = {code_only}
.csparam  cross_modes  = {process == 0 ? 1 : 0}
.csparam  cycle        = {period}
.csparam  first_read   = {min(-capture_rise, -capture_fall)}
.csparam  second_read  = {max(-capture_rise, -capture_fall)}
.csparam  rise_last    = {-capture_rise > -capture_fall ? 1 : 0}
.csparam  rise_at      = {trim_rise}
.csparam  fall_at      = {trim_fall}
.csparam  early_change = {min(trim_rise, trim_fall)}
.csparam  late_change  = {max(trim_rise, trim_fall)}
.csparam  rise_early   = {trim_rise <= trim_fall ? 1 : 0}
.csparam  lead         = {period/2+clock_fall-min(trim_rise, trim_fall)}
.csparam  clock_edge   = {edge}

vdd   vdd   0  {vdd}
vinp  sinp  0  {common+vd/2}
vinn  sinn  0  {common-vd/2}
rinp  sinp  inp  50
rinn  sinn  inn  50
ctopp inp   0  1.4p
ctopn inn   0  1.4p

vclk  sclk  0  pulse({vdd} 0 {clock_start} {edge} {edge} {clock_low} {period})
rclk  sclk  clk  10

* The search changes the DC sources between clock edges with alter. The pulse
* sources in series step a trip round's code at the routed times.
vt5   st5   0  dc {vdd*(floor(code/32)-2*floor(code/64))}
vt4   st4   0  dc {vdd*(floor(code/16)-2*floor(code/32))}
vt3   st3   0  dc {vdd*(floor(code/8)-2*floor(code/16))}
vt2   st2   0  dc {vdd*(floor(code/4)-2*floor(code/8))}
vt1   st1   0  dc {vdd*(floor(code/2)-2*floor(code/4))}
vt0   st0   0  dc {vdd*(code-2*floor(code/2))}
vk5   sk5   st5  pulse(0 0 0 {edge} {edge} 1 2)
vk4   sk4   st4  pulse(0 0 0 {edge} {edge} 1 2)
vk3   sk3   st3  pulse(0 0 0 {edge} {edge} 1 2)
vk2   sk2   st2  pulse(0 0 0 {edge} {edge} 1 2)
vk1   sk1   st1  pulse(0 0 0 {edge} {edge} 1 2)
vk0   sk0   st0  pulse(0 0 0 {edge} {edge} 1 2)
rt5   sk5   t5   1k
rt4   sk4   t4   1k
rt3   sk3   t3   1k
rt2   sk2   t2   1k
rt1   sk1   t1   1k
rt0   sk0   t0   1k

xdut  vdd 0 clk 0 inp inn t5 t4 t3 t2 t1 t0 outp outn comparator

* routed load of the cmp net and the route estimate to the controller, alike on
* both outputs
cloadp outp 0 {routed_cmp_load+top_route_estimate}
cloadn outn 0 {routed_cmp_load+top_route_estimate}
.ic v(xdut.qp)=0 v(xdut.qn)={vdd}

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Sign search clocked at 160 MHz
* ------------------------------------------------------------------------------
* Both inputs sit at the common mode. The search steps through the codes as the
* controller does with runs of one: from code 0, each trial sets its bit at an
* edge of clk, keeps the decision of the cycle that follows, which is the first
* one taken with the new code, and changes the code two edges later. Each TRIM
* bit lands at its routed rise or fall time, counted at its source, which
* leads the pin by up to 20 ps behind 1 kohm. The SR latch is read at the
* decision flip-flop's routed capture times for a rising and a falling cmp, so
* that a rise counts by the rise's deadline and a fall by the fall's. Searches
* run at the corner's common mode and end at the read of the sixth trial. At
* tt, where the row on a trim at one end of the common-mode range measured at
* the other is judged over the mismatch run, they also run at 0.8 V and 1.0 V.
compose weights values 1 2 4 8 16 32
let levels = vector(3)
let levels[0] = centre
let levels[1] = 0.8
let levels[2] = 1.0
let found = vector(3)
let passes = 1
if stop_at_code = 0 & cross_modes = 1
  let passes = 3
end
let pass = 0
while pass < passes
  let common_now = levels[pass]
  alterparam common = $&common_now
  alterparam vd = 0
  alterparam code = 0
  reset
  let held = 0
  let trial = 32
  let bit = 32
  let clock_at = 0
  * delete all also clears the save list, and every node would be recorded
  delete all
  save v(outp)
  let stop_at = clock_at + early_change
  stop when time > $&stop_at
  tran 20p 80n
  set search_plot = $curplot
  while bit >= 1

    * bits of the earlier edge, then the rest
    foreach side 0 1
      setplot const
      foreach b 0 1 2 3 4 5
        let before = floor(held / weights[$b]) - 2 * floor(held / (2 * weights[$b]))
        let after = floor(trial / weights[$b]) - 2 * floor(trial / (2 * weights[$b]))
        let level = after
        if $side = 0
          let level = before * after + rise_early * (before + after - 2 * before * after)
        end
        let value = supply * level
        alter vt$b dc = $&value
      end
      let stop_at = clock_at + late_change
      if $side = 1
        let stop_at = clock_at + cycle + first_read
      end
      delete all
      save v(outp)
      stop when time > $&stop_at
      resume
    end

    * decision at the two capture deadlines
    setplot $search_plot
    let last_out = v(outp)[length(v(outp)) - 1]
    set out_first = "$&last_out"
    setplot const
    let stop_at = clock_at + cycle + second_read
    delete all
    save v(outp)
    stop when time > $&stop_at
    resume
    setplot $search_plot
    let last_out = v(outp)[length(v(outp)) - 1]
    set out_second = "$&last_out"
    setplot const
    let first_one = 0
    let second_one = 0
    if $out_first > $&half
      let first_one = 1
    end
    if $out_second > $&half
      let second_one = 1
    end
    let one = first_one * second_one + rise_last * (first_one + second_one - 2 * first_one * second_one)

    let held = trial
    if one = 0
      let trial = trial - bit
    end
    let bit = bit / 2
    if bit >= 1
      let trial = trial + bit
      let clock_at = clock_at + 2 * cycle
      let stop_at = clock_at + early_change
      delete all
      save v(outp)
      stop when time > $&stop_at
      resume
    end
  end
  setplot const
  let found[pass] = trial
  let pass = pass + 1
end
let final = found[0]
echo "trim_code = $&final"

* The converter bench takes the code at the corner's common mode alone.
if stop_at_code = 1
  quit 0
end
let found_low = -1
let found_high = -1
if passes = 3
  let found_low = found[1]
  let found_high = found[2]
  echo "codes found at 0.8 V and 1.0 V: $&found_low, $&found_high"
end

* ------------------------------------------------------------------------------
* Trip points on a grid of the bench's resolution
* ------------------------------------------------------------------------------
* Jobs: code 32 and the final code with its neighbours at the corner's common
* mode, then, at tt, each code found at one end of the range measured at the
* other, then code 16 at the corner's common mode, settled and as the first decision
* after the search's change from 32 to 16. Searches end within 10 uV, the
* neighbours' within 6 uV. Where the trip point can be guessed, a search first
* takes a narrower bracket of the same resolution, and runs again over the wide
* one if it leaves it.
*
* A bracket is split into cells of that resolution. A search evaluates cell
* edges until one cell lies between a low and a high decision, the cell in
* which a bisection of the bracket ends. Each edge is the one nearest an
* estimate of the trip point within the open cells, and after eight rounds
* the middle one, as in a bisection.
*
* In regeneration the latch difference xp - xn grows in proportion to vd less
* the trip point, about an offset that settles early. Between the instants at
* which the faster of two rounds reaches 0.1 V and 0.2 V of difference, the
* growth of each round's difference is linear in vd and zero at the trip point,
* so a secant through the two rounds estimates it (within 15 uV for rounds
* 300 uV apart, at every corner). The instants come from the rounds themselves,
* so they follow the corner's speed.
*
* A round is one evaluation from the settled reset, with the clock falling at
* 0.1 ns. It stops once the latch has regenerated (outp above 90 % of the supply
* for a one, xn above 90 % for a zero), which fixes the decision that a read at
* 6.1 ns gives. A round that has not regenerated runs to 6.1 ns. A round of the
* last job starts in the reset at code 32, its earlier TRIM bits change at
* 0.1 ns and the rest at their routed time after them, and the clock falls the
* routed lead after the earlier bits, so each boundary moves by that lead.
let job_code = vector(8)
let job_from = vector(8)
let job_common = vector(8)
let job_trip = vector(8)
let job_code[0] = 32
let job_code[1] = final
let job_code[2] = final - 1
let job_code[3] = final + 1
let job_code[4] = found_low
let job_code[5] = found_high
let job_code[6] = 16
let job_code[7] = 16
let job_from = job_code
let job_from[7] = 32
let job_common[0] = centre
let job_common[1] = centre
let job_common[2] = centre
let job_common[3] = centre
let job_common[4] = 1.0
let job_common[5] = 0.8
let job_common[6] = centre
let job_common[7] = centre
let full_swing = supply * 0.9
let near = 0.1
let far = 0.2
let nominal_step = 0.75m
let guided_rounds = 8
let step_known = 0
let step_guess = 0
let missed = 0
let job = 0
while job < 8
  let code_now = job_code[job]
  let from_now = job_from[job]
  let common_now = job_common[job]

  * First two edges: a guess, then a spread towards the trip point. Guesses
  * take a found code's trip point half a step below zero and one step a code.
  let step_now = nominal_step
  if step_known = 1
    let step_now = step_guess
  end
  let guess = (32 - final - 0.5) * step_now
  let spread = 0.5m
  if job = 1
    let guess = -0.5 * step_now
    let spread = 0.3m
  end
  if job = 2 | job = 3
    let guess = job_trip[1] + (code_now - final) * step_now
    let spread = 0.1m
  end
  if job = 4
    let guess = (found_low - found_high - 0.5) * step_now
    let spread = 0.4m
  end
  if job = 5
    let guess = (found_high - found_low - 0.5) * step_now
    let spread = 0.4m
  end
  if job = 6
    let guess = job_trip[0] - 16 * step_now
    let spread = 0.3m
  end
  if job = 7
    let guess = job_trip[6]
    let spread = 0.1m
  end

  * wide bracket, and the first one where there is a guess
  let wide_lo = -10m
  let wide_hi = 10m
  let wide_rounds = 11
  let narrow = 0
  if job = 0
    let wide_lo = -40m
    let wide_hi = 40m
    let wide_rounds = 13
  end
  if job = 1
    let narrow = 1
    let first_lo = -1.25m
    let first_hi = 1.25m
    let first_rounds = 8
  end
  if job = 2 | job = 3
    let wide_lo = job_trip[1] - 3m
    let wide_hi = job_trip[1] + 3m
    let wide_rounds = 10
    if step_known = 1
      let narrow = 1
      let first_lo = guess - 0.1875m
      let first_hi = guess + 0.1875m
      let first_rounds = 6
    end
  end
  if job = 4 | job = 5
    let narrow = 1
    let first_lo = -5m
    let first_hi = 5m
    let first_rounds = 10
  end
  if job = 6
    let wide_lo = guess - 10m
    let wide_hi = guess + 10m
    let narrow = 1
    let first_lo = guess - 1.25m
    let first_hi = guess + 1.25m
    let first_rounds = 8
  end
  if job = 7
    let wide_lo = guess - 20m
    let wide_hi = guess + 20m
    let wide_rounds = 12
    let narrow = 1
    let first_lo = guess - 0.3125m
    let first_hi = guess + 0.3125m
    let first_rounds = 6
  end
  let lo_start = wide_lo
  let hi_start = wide_hi
  let rounds = wide_rounds
  if narrow = 1
    let lo_start = first_lo
    let hi_start = first_hi
    let rounds = first_rounds
  end
  let lo = lo_start
  let hi = hi_start

  let job_rounds = 0
  if code_now >= 0 & code_now <= 63
    let job_lead = 0
    if from_now <> code_now
      let job_lead = lead
    end
    let clock_from = 0.1n + job_lead - clock_edge / 2
    let clock_long = 6n + job_lead
    let round_end = 6.1n + job_lead
    alter @vclk[pulse] = [ $&supply 0 $&clock_from $&clock_edge $&clock_edge $&clock_long 20n ]
    foreach b 0 1 2 3 4 5
      let before = floor(from_now / weights[$b]) - 2 * floor(from_now / (2 * weights[$b]))
      let after = floor(code_now / weights[$b]) - 2 * floor(code_now / (2 * weights[$b]))
      let value = supply * before
      alter vt$b dc = $&value
      let amplitude = supply * (after - before)
      let step_at = 0.1n - clock_edge / 2
      if after > before
        let step_at = step_at + rise_at - early_change
      end
      if after < before
        let step_at = step_at + fall_at - early_change
      end
      alter vk$b pulse = [ 0 $&amplitude $&step_at $&clock_edge $&clock_edge 1 2 ]
    end
    let searching = 1
    while searching = 1
      let cells = 1
      let k = 0
      while k < rounds
        let cells = cells * 2
        let k = k + 1
      end
      let cell = (hi_start - lo_start) / cells
      let low_edge = 0
      let high_edge = cells
      let low_seen = 0
      let high_seen = 0
      let count = 0
      set last_plot = const
      let last_volts = 0
      let last_far = 0
      let last_near = 0
      let last_has = 0
      let last_high = 0
      let low_volts = lo_start
      let high_volts = hi_start
      while high_edge - low_edge > 1

        * next edge
        let estimated = 0
        if count = 0
          let target = guess
          let estimated = 1
        end
        if count = 1
          let target = guess + spread
          if last_high = 1
            let target = guess - spread
          end
          let estimated = 1
        end
        if count > 1
          * the last round and the kept round nearest to it
          set first_plot = $last_plot
          let first_volts = last_volts
          let first_far = last_far
          let first_near = last_near
          let first_has = last_has
          set second_plot = $before_plot
          let second_volts = before_volts
          let second_far = before_far
          let second_near = before_near
          let second_has = before_has
          let distance = abs(before_volts - last_volts)
          if low_seen = 1 & low_volts <> last_volts & abs(low_volts - last_volts) < distance
            set second_plot = $low_plot
            let second_volts = low_volts
            let second_far = low_far
            let second_near = low_near
            let second_has = low_has
            let distance = abs(low_volts - last_volts)
          end
          if high_seen = 1 & high_volts <> last_volts & abs(high_volts - last_volts) < distance
            set second_plot = $high_plot
            let second_volts = high_volts
            let second_far = high_far
            let second_near = high_near
            let second_has = high_has
          end
          if first_has = 1 & second_has = 1
            let late = first_far
            let early = first_near
            if second_far < first_far
              let late = second_far
              let early = second_near
            end
            let growths = vector(2)
            let side = 0
            foreach round_name $first_plot $second_plot
              setplot $round_name
              let after = floor(mean(time lt late) * length(time) + 0.5)
              let late_diff = diff[after - 1] + (late - time[after - 1]) * (diff[after] - diff[after - 1]) / (time[after] - time[after - 1])
              let after = floor(mean(time lt early) * length(time) + 0.5)
              let early_diff = diff[after - 1] + (early - time[after - 1]) * (diff[after] - diff[after - 1]) / (time[after] - time[after - 1])
              let growth = late_diff - early_diff
              set growth_text = "$&growth"
              setplot const
              let growths[side] = $growth_text
              let side = side + 1
            end
            let first_growth = growths[0]
            let second_growth = growths[1]
            if second_growth <> first_growth
              let target = first_volts - first_growth * (second_volts - first_volts) / (second_growth - first_growth)
              let estimated = 1
            end
          end
        end
        * Until both decisions are seen, an estimate on the side already seen
        * gives way to a step twice the last one, into the side not yet seen.
        if estimated = 1 & count > 1 & high_seen = 0 & target < low_volts + cell
          let target = low_volts + 2 * abs(last_volts - before_volts)
        end
        if estimated = 1 & count > 1 & low_seen = 0 & target > high_volts - cell
          let target = high_volts - 2 * abs(last_volts - before_volts)
        end
        let edge_now = floor((low_edge + high_edge) / 2)
        if estimated = 1 & count < guided_rounds
          let edge_now = floor((target - lo_start) / cell + 0.5)
        end
        if edge_now <= low_edge
          let edge_now = low_edge + 1
        end
        if edge_now >= high_edge
          let edge_now = high_edge - 1
        end

        * one evaluation
        let volts = lo_start + edge_now * cell
        let level = common_now + volts / 2
        alter vinp dc = level
        let level = common_now - volts / 2
        alter vinn dc = level
        delete all
        save v(outp) v(xdut.x2.xp) v(xdut.x2.xn)
        stop when v(outp) > $&full_swing
        stop when v(xdut.x2.xn) > $&full_swing
        tran 20p $&round_end
        set round_plot = $curplot
        let diff = v(xdut.x2.xp) - v(xdut.x2.xn)
        let size = abs(diff)
        let points = length(time)
        let last_out = v(outp)[points - 1]
        set out_now = "$&last_out"
        set has_text = "0"
        set far_text = "0"
        set near_text = "0"
        let after = floor(mean(size lt far) * points + 0.5)
        if after < points
          let crossing = time[after - 1] + (far - size[after - 1]) * (time[after] - time[after - 1]) / (size[after] - size[after - 1])
          set far_text = "$&crossing"
          let after = floor(mean(size lt near) * points + 0.5)
          let crossing = time[after - 1] + (near - size[after - 1]) * (time[after] - time[after - 1]) / (size[after] - size[after - 1])
          set near_text = "$&crossing"
          set has_text = "1"
        end
        setplot const

        * bracket and the rounds kept for estimates
        let count = count + 1
        set before_plot = $last_plot
        let before_volts = last_volts
        let before_far = last_far
        let before_near = last_near
        let before_has = last_has
        set last_plot = $round_plot
        let last_volts = volts
        let last_far = $far_text
        let last_near = $near_text
        let last_has = $has_text
        let last_high = 0
        if $out_now > $&half
          let last_high = 1
          let high_edge = edge_now
          let high_seen = 1
          set high_plot = $round_plot
          let high_volts = volts
          let high_far = last_far
          let high_near = last_near
          let high_has = last_has
        else
          let low_edge = edge_now
          let low_seen = 1
          set low_plot = $round_plot
          let low_volts = volts
          let low_far = last_far
          let low_near = last_near
          let low_has = last_has
        end
      end
      let job_rounds = job_rounds + count
      let lo = lo_start + low_edge * cell
      let hi = lo_start + high_edge * cell
      destroy all
      let searching = 0
      if low_edge = 0 | high_edge = cells
        if narrow = 1
          echo "job $&job left its first bracket"
          let narrow = 0
          let lo_start = wide_lo
          let hi_start = wide_hi
          let rounds = wide_rounds
          let searching = 1
        else
          let missed = missed + 1
        end
      end
    end
  end
  let job_trip[job] = (lo + hi) / 2
  let trip_mv = job_trip[job] * 1e3
  echo "trip of code $&code_now at $&common_now V: $&trip_mv mV after $&job_rounds rounds"

  * the trim step for the neighbours' guesses, from the codes found so far
  if job = 1 & final <> 32
    let step_known = 1
    let step_guess = (job_trip[1] - job_trip[0]) / (final - 32)
  end
  if job = 2 & final > 0
    let step_known = 1
    let step_guess = job_trip[1] - job_trip[2]
  end
  let job = job + 1
end
if missed > 0
  echo "calibration trip search left its bracket $&missed times"
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let residual = abs(job_trip[1])
let local_step = 0
if final > 0
  let local_step = abs(job_trip[1] - job_trip[2])
end
if final < 63
  if abs(job_trip[3] - job_trip[1]) > local_step
    let local_step = abs(job_trip[3] - job_trip[1])
  end
end
let across = abs(job_trip[4])
if abs(job_trip[5]) > across
  let across = abs(job_trip[5])
end

let residual_offset_mv = residual * 1e3
let offset_before_trim_mv = job_trip[0] * 1e3
let final_step_mv = local_step * 1e3
let residual_offset_cm_mv = across * 1e3
let first_decision_shift_mv = (job_trip[7] - job_trip[6]) * 1e3
let first_decision_error_mv = abs(first_decision_shift_mv)
echo "residual_offset_mv = $&residual_offset_mv"
echo "offset_before_trim_mv = $&offset_before_trim_mv"
echo "final_step_mv = $&final_step_mv"
if passes = 3
  echo "residual_offset_cm_mv = $&residual_offset_cm_mv"
end
echo "first_decision_shift_mv = $&first_decision_shift_mv"
echo "first_decision_error_mv = $&first_decision_error_mv"
.endc
.end
