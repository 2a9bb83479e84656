comparator settling after a trim code change
* ==============================================================================
* trim_settle.sp : least lead of TRIM on the comparator's clock
* ==============================================================================
.include $ROOT/build/xschem/comparator.spice
.include $ROOT/benches/controller_delays.inc
.include $ROOT/benches/top_route.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* A round starts in the settled reset at code, steps every TRIM bit that
* differs to the next code at 0.1 ns, and lets CLK fall lead later. The bench
* command sets tolerance, the largest shift of a first decision's trip point.
.param    vd    = 0
.param    code  = 32
.param    lead  = 10n
.param    edge  = 50p
.csparam  half       = {vdd/2}
.csparam  supply     = {vdd}
.csparam  common     = {vcm}
.csparam  allowed    = {tolerance}
.csparam  full_swing = {0.9*vdd}
.csparam  clock_edge = {edge}

vdd   vdd   0  {vdd}
vinp  sinp  0  {vcm+vd/2}
vinn  sinn  0  {vcm-vd/2}
rinp  sinp  inp  50
rinn  sinn  inn  50
ctopp inp   0  1.4p
ctopn inn   0  1.4p

vclk  sclk  0  pulse({vdd} 0 {0.1n+lead-edge/2} {edge} {edge} 10n 20n)
rclk  sclk  clk  10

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
* Changes of the sign search
* ------------------------------------------------------------------------------
* The search's largest changes: its start from code 0 to 32, and the drop of
* bit 5 with bit 4 set, from 32 to 16. For each, the settled trip point at the
* new code is bisected to 10 uV, then the least TRIM lead at which the first decision
* after the change still lies within the tolerance of it is bisected to 10 ps
* between 0 and 3 ns: rounds at the trip point plus and less the tolerance must
* decide high and low. That lead is read at the pins, from the mid-supply
* crossing of the highest TRIM bit that changes, the most loaded pin, to the
* fall of CLK through mid-supply, in the last round that passed.
compose weights values 1 2 4 8 16 32
compose starts values 0 32
compose ends values 32 16
let needs = vector(2)
let change = 0
while change < 2
  let from_code = starts[change]
  let to_code = ends[change]

  * settled trip point at the new code
  alterparam code = $&to_code
  alterparam lead = 0
  reset
  let lo = -25m
  let hi = 25m
  while hi - lo > 10u
    let mid = (lo + hi) / 2
    let level = common + mid / 2
    alter vinp dc = level
    let level = common - mid / 2
    alter vinn dc = level
    save v(outp) v(xdut.x2.xn)
    stop when v(outp) > $&full_swing
    stop when v(xdut.x2.xn) > $&full_swing
    tran 20p 6.1n
    let last_out = v(outp)[length(v(outp)) - 1]
    set out_now = "$&last_out"
    destroy all
    if $out_now > $&half
      let hi = mid
    else
      let lo = mid
    end
  end
  if lo = -25m | hi = 25m
    echo "the trip point at code $&to_code lies outside 25 mV"
    quit 1
  end
  let trip = (lo + hi) / 2

  * TRIM steps from the starting code at 0.1 ns
  alterparam code = $&from_code
  reset
  let step_at = 0.1n - clock_edge / 2
  let last_bit = 0
  foreach b 0 1 2 3 4 5
    let before = floor(from_code / weights[$b]) - 2 * floor(from_code / (2 * weights[$b]))
    let after = floor(to_code / weights[$b]) - 2 * floor(to_code / (2 * weights[$b]))
    let amplitude = supply * (after - before)
    alter vk$b pulse = [ 0 $&amplitude $&step_at $&clock_edge $&clock_edge 1 2 ]
    if after <> before
      let last_bit = $b
    end
  end

  * least lead, with the test at 3 ns first
  let short = 0
  let long = 3n
  let lead_now = long
  let pin_lead = 0
  let testing = 1
  while testing = 1
    let clock_at = 0.1n + lead_now - clock_edge / 2
    alter @vclk[pulse] = [ $&supply 0 $&clock_at $&clock_edge $&clock_edge 10n 20n ]
    let end_at = 0.1n + lead_now + 6n
    let passed = 1
    foreach side 1 -1
      let volts = trip + $side * allowed
      let level = common + volts / 2
      alter vinp dc = level
      let level = common - volts / 2
      alter vinn dc = level
      save v(outp) v(xdut.x2.xn) v(clk) v(t$&last_bit)
      stop when v(outp) > $&full_swing
      stop when v(xdut.x2.xn) > $&full_swing
      tran 20p $&end_at
      let last_out = v(outp)[length(v(outp)) - 1]
      set out_now = "$&last_out"
      set seen = "0"
      if $side = 1
        meas tran trim_cross when v(t$&last_bit)=$&half cross=1
        meas tran clock_cross when v(clk)=$&half fall=1
        let seen_lead = clock_cross - trim_cross
        set seen = "$&seen_lead"
      end
      destroy all
      if $side = 1
        let seen_now = $seen
      end
      if $side = 1 & $out_now < $&half
        let passed = 0
      end
      if $side = -1 & $out_now > $&half
        let passed = 0
      end
    end
    if passed = 1
      let long = lead_now
      let pin_lead = seen_now
    else
      if lead_now = 3n
        echo "the first decision after the change from $&from_code to $&to_code is still disturbed 3 ns after it"
        quit 1
      end
      let short = lead_now
    end
    let lead_now = (short + long) / 2
    let testing = 0
    if long - short > 10p
      let testing = 1
    end
  end
  let needs[change] = pin_lead
  let need_ns = pin_lead * 1e9
  echo "lead needed after the change from $&from_code to $&to_code: $&need_ns ns"
  let change = change + 1
end

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
let trim_settle_ns = needs[0] * 1e9
if needs[1] > needs[0]
  let trim_settle_ns = needs[1] * 1e9
end
echo "trim_settle_ns = $&trim_settle_ns"
.endc
.end
