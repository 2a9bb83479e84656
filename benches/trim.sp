comparator trim DAC step and range
* ==============================================================================
* trim.sp : trim DAC step and range from input trip points
* ==============================================================================
.include $ROOT/build/xschem/comparator.spice
.include $ROOT/benches/controller_delays.inc
.include $ROOT/benches/top_route.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* One evaluation, 4.9 ns long so that inputs of a few microvolts resolve. The
* clock falls at 0.1 ns because the operating point is already the settled reset.
.param    code = 32
.param    vd   = 0
.csparam  half       = {vdd/2}
.csparam  supply     = {vdd}
.csparam  common     = {vcm}
.csparam  crossing   = {0.4*vdd}
.csparam  full_swing = {0.9*vdd}

vdd   vdd   0  {vdd}
vinp  sinp  0  {vcm+vd/2}
vinn  sinn  0  {vcm-vd/2}
rinp  sinp  inp  50
rinn  sinn  inn  50
ctopp inp   0  1.4p
ctopn inn   0  1.4p

vclk  sclk  0  pwl(0 {vdd} 0.1n {vdd} 0.2n 0)
rclk  sclk  clk  10

vt5   t5    0  {vdd*(floor(code/32)-2*floor(code/64))}
vt4   t4    0  {vdd*(floor(code/16)-2*floor(code/32))}
vt3   t3    0  {vdd*(floor(code/8)-2*floor(code/16))}
vt2   t2    0  {vdd*(floor(code/4)-2*floor(code/8))}
vt1   t1    0  {vdd*(floor(code/2)-2*floor(code/4))}
vt0   t0    0  {vdd*(code-2*floor(code/2))}

xdut  vdd 0 clk 0 inp inn t5 t4 t3 t2 t1 t0 outp outn comparator

* routed load of the cmp net and the route estimate to the controller, alike on
* both outputs
cloadp outp 0 {routed_cmp_load+top_route_estimate}
cloadn outn 0 {routed_cmp_load+top_route_estimate}

* The SR latch starts holding a zero. Left to the operating point it sits
* metastable and biases the first decision by about half a millivolt.
.ic v(xdut.qp)=0 v(xdut.qn)={vdd}

.control
set num_threads=1
save v(outp) v(xdut.x2.xp) v(xdut.x2.xn)

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* tt is the only corner at 1.8 V, so vdd = 1.8 with vcm = 0.9 marks the
* typical point, which takes all 64 codes. The other points take 40 codes:
* both sides of every carry into bits 2 to 5, of the carries into bit 1 at the
* ends and about the middle, and codes 0, 31, 32, 33 and 63. These hold 27
* adjacent pairs, among them every pair where a binary trim can lose its step.
setplot const
if abs(supply - 1.8) < 1m & abs(common - 0.9) < 1m
  let codes = vector(64)
else
  compose codes values 0 1 2 3 4 7 8 11 12 15 16 19 20 23 24 27 28 29 30 31
+ 32 33 34 35 36 39 40 43 44 47 48 51 52 55 56 59 60 61 62 63
end

* ------------------------------------------------------------------------------
* Trip points
* ------------------------------------------------------------------------------
* Each trip point ends in a bracket of at most 7.8 uV whose two ends were run
* and decided apart. Code 0 is bisected from -40 mV to 0 in 14 rounds.
*
* Each run also reads the split v(xp) - v(xn) of the latch nodes as their
* common mode rises through 0.4 VDD. Taking an event rather than a time keeps
* the reading early in regeneration at every corner (1.12 ns at tt, 1.76 ns at
* ss_cold and 0.87 ns at ff_hot). Within 0.1 mV of the trip point the split is
* linear in vd, and it crosses zero an offset away from the trip point (tens of
* microvolts on the extraction) that drifts linearly with the trip point. Slope
* and offset are learned from the codes already found, so one run at the
* guessed trip point gives an estimate, and so does every later run. When the
* estimate lies within a bracket width and 3 uV of a decided run, the next run
* goes one width from that run, because a miss there costs no more than the two
* runs that straddle the estimate by half a width otherwise. A code still open
* after six runs, or whose latch never reaches the level, is bisected over 1 mV
* either side of its guess in 8 rounds.
let resolution = 0.25m / 32
let reach      = resolution + 3u
let trips      = vector(64) * 0
let estimates  = vector(64) * 0
let measured   = vector(64) * 0
let places     = vector(64) * 0
let offsets    = vector(64) * 0
let probe_at    = vector(24) * 0
let probe_split = vector(24) * 0
let slope   = 0
let learned = 0
let runs    = 0
let missed  = 0

let i = 0
while i < length(codes)
  let c = codes[i]
  alterparam code = $&c

* first guess and offset
  if i = 0
    let tracking = 0
    let lo0 = -40m
    let hi0 = 0
    let rounds = 14
  else
    let previous = codes[i - 1]
    if i = 1
* The first step is taken as the code 0 trip point over -31.5, because the
* trim zero lies near code 31.5.
      let unit = -trips[0] / 31.5
    else
      let j = i - 2
      while (j > 0) & (codes[j] > previous - 4)
        let j = j - 1
      end
      let reference = codes[j]
      let rise = estimates[$&previous] - estimates[$&reference]
      let unit = rise / (previous - reference)
    end
    let guess = estimates[$&previous] + (c - previous) * unit

    let tracking = 0
    let lo0 = guess - 1m
    let hi0 = guess + 1m
    let rounds = 8
    if learned > 0
      let tracking = 1
      let last = learned - 1
      let known_places = places[0, $&last]
      let known_offsets = offsets[0, $&last]
      let mean_place = mean(known_places)
      let offset = mean(known_offsets)
    end
    if learned > 2
      let spread = mean(known_places ^ 2) - mean_place ^ 2
      let covariance = mean(known_places * known_offsets) - mean_place * offset
      let offset = offset + covariance / spread * (guess - mean_place)
    end
    let has_low = 0
    let has_high = 0
    let low = 0
    let high = 0
  end

  let lo = lo0
  let hi = hi0
  let k = 0
  let count = 0
  let searching = 1
  while searching = 1

* next run
    if tracking = 1
      let x = guess
      if k > 0
        if (has_low = 1) & (estimate - low < reach)
          let x = low + resolution
        else
          if (has_high = 1) & (high - estimate < reach)
            let x = high - resolution
          else
            let x = estimate - resolution / 2
            if has_low = 0
              let x = estimate + resolution / 2
            end
          end
        end
      end
    else
      let x = (lo + hi) / 2
    end

* one evaluation
    alterparam vd = $&x
* preset that marks a missed crossing
    let latch_split = 10
    reset
* The run stops once the latch has regenerated, which a one shows on outp and
* a zero on xn, and the decision is the last point of outp.
    delete all
    save v(outp) v(xdut.x2.xp) v(xdut.x2.xn)
    stop when v(outp) > $&full_swing
    stop when v(xdut.x2.xn) > $&full_swing
    tran 20p 5.1n
    let middle = (v(xdut.x2.xp) + v(xdut.x2.xn)) / 2
    let split = v(xdut.x2.xp) - v(xdut.x2.xn)
    let decision = v(outp)[length(v(outp)) - 1]
    meas tran latch_split find split when middle=$&crossing rise=1
    set level = "$&decision"
    set seen = "$&latch_split"
    setplot const
    let runs = runs + 1
    let observed = $seen
    let above = 0
    if $level > half
      let above = 1
    end
    let probe_at[$&count] = x
    let probe_split[$&count] = observed
    let count = count + 1

* bracket and estimate
    if tracking = 1
      if above
        if (has_high = 0) | (x < high)
          let high = x
        end
        let has_high = 1
      else
        if (has_low = 0) | (x > low)
          let low = x
        end
        let has_low = 1
      end
      let estimate = x - observed / slope + offset
      if (has_low = 1) & (has_high = 1) & (high - low < 1.001 * resolution)
        let searching = 0
      else
        if (k > 4) | (abs(observed) > 5)
          echo "code $&c falls back to bisection"
          let tracking = 0
          let lo = lo0
          let hi = hi0
          let k = -1
        end
      end
    else
      if above
        let hi = x
      else
        let lo = x
      end
      if k = rounds - 1
        let searching = 0
        if lo = lo0 | hi = hi0
          let missed = missed + 1
        end
      end
    end
    let k = k + 1
  end

  if tracking = 1
    let trip = (low + high) / 2
    let estimate = min(max(estimate, low), high)
  else
    let trip = (lo + hi) / 2
    let estimate = trip
  end
  let trips[$&c] = trip
  let estimates[$&c] = estimate
  let measured[$&c] = 1
  let trip_mv = trip * 1e3
  echo "trip at code $&c: $&trip_mv mV"

* slope and offset from the runs near the trip point
  let near = 0
  let sum_x = 0
  let sum_xx = 0
  let sum_s = 0
  let sum_xs = 0
  let n = 0
  while n < count
    let dx = probe_at[$&n] - trip
    if (abs(dx) < 0.1m) & (abs(probe_split[$&n]) < 5)
      let near = near + 1
      let sum_x = sum_x + dx
      let sum_xx = sum_xx + dx * dx
      let sum_s = sum_s + probe_split[$&n]
      let sum_xs = sum_xs + dx * probe_split[$&n]
    end
    let n = n + 1
  end
  let width = near * sum_xx - sum_x * sum_x
  if (near > 1) & (width >= (near - 1) * resolution ^ 2 / 2)
    let fitted = (near * sum_xs - sum_x * sum_s) / width
    if slope = 0
      let slope = fitted
    else
      let slope = 0.8 * slope + 0.2 * fitted
    end
  end
  if (near > 0) & (abs(slope) > 0)
    let places[$&learned] = trip
    let offsets[$&learned] = (sum_s / slope - sum_x) / near
    let learned = learned + 1
  end
  let i = i + 1
end
echo "trim search: $&runs runs for $&i codes"
if missed > 0
  echo "trim search left its bracket at $&missed codes"
  quit 1
end

* ------------------------------------------------------------------------------
* Largest and least step, range about mid code
* ------------------------------------------------------------------------------
* Steps are signed, so that a code that moves the trip point backwards shows as
* a negative least step. Only pairs of adjacent codes that were both run count.
let step = 0
let least = 1
let k = 1
while k < 64
  let lower = k - 1
  if measured[k] & measured[lower]
    let change = trips[$&k] - trips[$&lower]
    if abs(change) > step
      let step = abs(change)
    end
    if change < least
      let least = change
    end
  end
  let k = k + 1
end

* The trim zero lies between codes 31 and 32.
let zero = (trips[31] + trips[32]) / 2
let range = trips[63] - zero
if zero - trips[0] < range
  let range = zero - trips[0]
end

let step_mv = step * 1e3
let least_step_mv = least * 1e3
let range_mv = range * 1e3
let offset_mv = zero * 1e3
echo "step_mv = $&step_mv"
echo "least_step_mv = $&least_step_mv"
echo "range_mv = $&range_mv"
echo "trim_zero_mv = $&offset_mv"
.endc
.end
