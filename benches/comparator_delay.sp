comparator decision time
* ==============================================================================
* comparator_delay.sp : decision time about the trip point
* ==============================================================================
.include $ROOT/build/xschem/comparator.spice
.include $ROOT/benches/controller_delays.inc
.include $ROOT/benches/top_route.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Cycle one takes vpre, so the SR latch holds the opposite decision; cycle two
* takes vd and is timed from its falling CLK edge at 7.3 ns. The low phase of
* cycle two is tlow, long during the search so that tiny inputs resolve.
.param    code = 32
.param    vd   = 0
.param    vpre = 0
.param    tlow = 3.025n
.csparam  half = {vdd/2}

vdd   vdd   0  {vdd}
vinp  sinp  0  pwl(0 {vcm+vpre/2} 5n {vcm+vpre/2} 5.1n {vcm+vd/2})
vinn  sinn  0  pwl(0 {vcm-vpre/2} 5n {vcm-vpre/2} 5.1n {vcm-vd/2})
rinp  sinp  inp  50
rinn  sinn  inn  50
ctopp inp   0  1.4p
ctopn inn   0  1.4p

vclk  sclk  0  pwl(0 {vdd} 1n {vdd} 1.1n 0 4.125n 0 4.225n {vdd} 7.25n {vdd} 7.35n 0
+                  {7.25n+tlow} 0 {7.35n+tlow} {vdd})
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
.ic v(xdut.qp)=0 v(xdut.qn)={vdd}

.control
set num_threads=1
save v(clk) v(outp) v(outn) i(vdd)

* ------------------------------------------------------------------------------
* Trip point at code 32
* ------------------------------------------------------------------------------
* Both searches end within 2.4 uV. The first takes 5 mV either side of zero,
* where the trip point lies without mismatch, and the second 40 mV either side
* if the first leaves its bracket. The decision is read 6 ns into evaluation,
* so search rounds take 20 ps steps and only the timed runs below take 10 ps.
let lo0 = -5m
let hi0 = 5m
let rounds = 12
let searching = 1
alterparam tlow = 6n
while searching = 1
  let lo = lo0
  let hi = hi0
  let k = 0
  while k < rounds
    let mid = (lo + hi) / 2
    alterparam vd = $&mid
    alterparam vpre = $&mid
    reset
    tran 20p 13.25n
    meas tran decision find v(outp) at=13.2n
    set level = "$&decision"
    setplot const
    if $level > $&half
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let searching = 0
  if lo = lo0 | hi = hi0
    if rounds = 12
      echo "trip search left its first bracket"
      let lo0 = -40m
      let hi0 = 40m
      let rounds = 15
      let searching = 1
    else
      echo "trip search left its bracket"
      quit 1
    end
  end
end
let trip = (lo + hi) / 2
let trip_mv = trip * 1e3
echo "trip_mv = $&trip_mv"

* ------------------------------------------------------------------------------
* Decision time at trip +/- overdrive, slowest output edge
* ------------------------------------------------------------------------------
* Each decision is timed on both outputs, so that the edge that follows the
* slower latch node is the one reported. The supply current is averaged over
* the first clock period of the falling case, whose decision toggles the SR latch.
alterparam tlow = 3.025n
foreach overdrive 1m 0.25m
  let up = trip + $overdrive
  let preset = trip - 30m
  alterparam vd = $&up
  alterparam vpre = $&preset
  reset
  tran 10p 11n
  meas tran rising trig v(clk) val=$&half fall=1 td=7n targ v(outp) val=$&half rise=1 td=7n
  meas tran rising_n trig v(clk) val=$&half fall=1 td=7n targ v(outn) val=$&half fall=1 td=7n
  let slowest = rising
  if rising_n > rising
    let slowest = rising_n
  end
  set slow_high = "$&slowest"
  setplot const

  let down = trip - $overdrive
  let preset = trip + 30m
  alterparam vd = $&down
  alterparam vpre = $&preset
  reset
  tran 10p 11n
  meas tran falling trig v(clk) val=$&half fall=1 td=7n targ v(outp) val=$&half fall=1 td=7n
  meas tran falling_n trig v(clk) val=$&half fall=1 td=7n targ v(outn) val=$&half rise=1 td=7n
  meas tran supply avg i(vdd) from=1.05n to=7.3n
  let slowest = falling
  if falling_n > falling
    let slowest = falling_n
  end
  set slow_low = "$&slowest"
  set drawn = "$&supply"
  setplot const

  let slower = $slow_high * 1e9
  if $slow_low > $slow_high
    let slower = $slow_low * 1e9
  end
  if $overdrive = 1m
    let current_ua = -1e6 * $drawn
    echo "current_ua = $&current_ua"
    echo "decision_time_ns = $&slower"
  else
    echo "decision_time_250uv_ns = $&slower"
  end
end
.endc
.end
