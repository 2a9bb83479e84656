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
.param    common = {vcm}
.param    vd     = 0
.param    code   = 32
.param    tlow   = 3.025n
.param    tfall  = 1n
.param    code_only = 0
.csparam  half   = {vdd/2}
.csparam  supply = {vdd}
.csparam  centre = {vcm}
.csparam  stop_at_code = {code_only}

vdd   vdd   0  {vdd}
vinp  sinp  0  {common+vd/2}
vinn  sinn  0  {common-vd/2}
rinp  sinp  inp  50
rinn  sinn  inn  50
ctopp inp   0  1.4p
ctopn inn   0  1.4p

* 160 MHz for the search. Each trip-point round is one long evaluation, whose
* clock falls at 0.1 ns because the operating point is already the settled reset.
vclk  sclk  0  pulse({vdd} 0 {tfall} 100p 100p {tlow} {tlow+3.225n})
rclk  sclk  clk  10

* The search changes these sources between clock edges with alter.
vt5   st5   0  dc {vdd*(floor(code/32)-2*floor(code/64))}
vt4   st4   0  dc {vdd*(floor(code/16)-2*floor(code/32))}
vt3   st3   0  dc {vdd*(floor(code/8)-2*floor(code/16))}
vt2   st2   0  dc {vdd*(floor(code/4)-2*floor(code/8))}
vt1   st1   0  dc {vdd*(floor(code/2)-2*floor(code/4))}
vt0   st0   0  dc {vdd*(code-2*floor(code/2))}
rt5   st5   t5   1k
rt4   st4   t4   1k
rt3   st3   t3   1k
rt2   st2   t2   1k
rt1   st1   t1   1k
rt0   st0   t0   1k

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
* Both inputs sit at the common mode. Each capture edge reads the SR latch,
* clears the trial bit on a zero and sets the next bit, as the controller does.
* Searches run at the corner's common mode, then at 0.8 V and at 1.0 V. The
* transient ends at the sixth capture edge, where the code is complete.
let levels = vector(3)
let levels[0] = centre
let levels[1] = 0.8
let levels[2] = 1.0
let found = vector(3)
let passes = 3
if stop_at_code = 1
  let passes = 1
end
let pass = 0
while pass < passes
  let common_now = levels[pass]
  alterparam common = $&common_now
  alterparam vd = 0
  alterparam code = 32
  alterparam tlow = 3.025n
  reset
  let trial = 32
  let bit = 32
  let edge = 4.175n
  * delete all also clears the save list, and every node would be recorded
  delete all
  save v(outp)
  stop when time > $&edge
  tran 10p 39n
  set search_plot = $curplot
  while bit >= 1
    setplot $search_plot
    let last_out = v(outp)[length(v(outp)) - 1]
    set out_now = "$&last_out"
    setplot const
    if $out_now < $&half
      let trial = trial - bit
    end
    let bit = bit / 2
    if bit >= 1
      let trial = trial + bit
      let value = supply * (floor(trial / 32) - 2 * floor(trial / 64))
      alter vt5 dc = $&value
      let value = supply * (floor(trial / 16) - 2 * floor(trial / 32))
      alter vt4 dc = $&value
      let value = supply * (floor(trial / 8) - 2 * floor(trial / 16))
      alter vt3 dc = $&value
      let value = supply * (floor(trial / 4) - 2 * floor(trial / 8))
      alter vt2 dc = $&value
      let value = supply * (floor(trial / 2) - 2 * floor(trial / 4))
      alter vt1 dc = $&value
      let value = supply * (trial - 2 * floor(trial / 2))
      alter vt0 dc = $&value
      let edge = edge + 6.25n
      delete all
      save v(outp)
      stop when time > $&edge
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
let found_low = found[1]
let found_high = found[2]
echo "codes found at 0.8 V and 1.0 V: $&found_low, $&found_high"

* ------------------------------------------------------------------------------
* Trip points on a grid of the bench's resolution
* ------------------------------------------------------------------------------
* Jobs: code 32 and the final code with its neighbours at the corner's common
* mode, then each code found at one end of the range measured at the other.
* Searches end within 10 uV, the neighbours' within 6 uV. Where the trip point
* can be guessed, a search first takes a narrower bracket of the same
* resolution, and runs again over the wide one if it leaves it.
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
* 6.1 ns gives. A round that has not regenerated runs to 6.1 ns.
let job_code = vector(6)
let job_common = vector(6)
let job_trip = vector(6)
let job_code[0] = 32
let job_code[1] = final
let job_code[2] = final - 1
let job_code[3] = final + 1
let job_code[4] = found_low
let job_code[5] = found_high
let job_common[0] = centre
let job_common[1] = centre
let job_common[2] = centre
let job_common[3] = centre
let job_common[4] = 1.0
let job_common[5] = 0.8
alterparam tlow = 6n
alterparam tfall = 0.1n
reset
let full_swing = supply * 0.9
let near = 0.1
let far = 0.2
let nominal_step = 0.75m
let guided_rounds = 8
let step_known = 0
let step_guess = 0
let missed = 0
let job = 0
while job < 6
  let code_now = job_code[job]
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
  if job > 3
    let narrow = 1
    let first_lo = -5m
    let first_hi = 5m
    let first_rounds = 10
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
    let value = supply * (floor(code_now / 32) - 2 * floor(code_now / 64))
    alter vt5 dc = value
    let value = supply * (floor(code_now / 16) - 2 * floor(code_now / 32))
    alter vt4 dc = value
    let value = supply * (floor(code_now / 8) - 2 * floor(code_now / 16))
    alter vt3 dc = value
    let value = supply * (floor(code_now / 4) - 2 * floor(code_now / 8))
    alter vt2 dc = value
    let value = supply * (floor(code_now / 2) - 2 * floor(code_now / 4))
    alter vt1 dc = value
    let value = supply * (code_now - 2 * floor(code_now / 2))
    alter vt0 dc = value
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
        tran 20p 6.1n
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
echo "residual_offset_mv = $&residual_offset_mv"
echo "offset_before_trim_mv = $&offset_before_trim_mv"
echo "final_step_mv = $&final_step_mv"
echo "residual_offset_cm_mv = $&residual_offset_cm_mv"
.endc
.end
