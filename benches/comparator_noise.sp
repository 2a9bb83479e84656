comparator input-referred noise estimate
* ==============================================================================
* comparator_noise.sp : input-referred noise estimate from .noise
* ==============================================================================
.include $ROOT/build/xschem/comparator.spice
.include $ROOT/benches/controller_delays.inc
.include $ROOT/benches/top_route.inc

* ngspice's KLU solver gives wrong .noise results.
.options sparse

.param    vfire = 1.3
.csparam  half  = {vdd/2}
.csparam  start = {0.1*vdd}

vdd   vdd   0  {vdd}

* ------------------------------------------------------------------------------
* Comparator for the integration time
* ------------------------------------------------------------------------------
vinp  sinp  0  {vcm}
vinn  sinn  0  {vcm}
rinp  sinp  inp  50
rinn  sinn  inn  50
ctopp inp   0  1.4p
ctopn inn   0  1.4p
vclk  sclk  0  pwl(0 {vdd} 1n {vdd} 1.1n 0)
rclk  sclk  clk  10
xdut  vdd 0 clk 0 inp inn vdd 0 0 0 0 0 outp outn comparator
cloadp outp 0 {routed_cmp_load+top_route_estimate}
cloadn outn 0 {routed_cmp_load+top_route_estimate}
.ic v(xdut.qp)=0 v(xdut.qn)={vdd}

* ------------------------------------------------------------------------------
* Preamplifier held at the firing level
* ------------------------------------------------------------------------------
* Both outputs sit on DC sources at the level where the latch fires, so the
* input pair stays saturated and its noise current flows into the sources.
* This preamplifier is the schematic one, because the drawn comparator has no
* terminals on its inner nodes. The integration time above comes from the
* comparator as listed, which is the extraction once it is drawn.
vnp   snp   0  dc {vcm} ac 0.5
vnn   snn   0  dc {vcm} ac 0.5 180
rnp   snp   np   50
rnn   snn   nn   50
cnp   np    0  1.4p
cnn   nn    0  1.4p
xpre  vdd 0 vdd np nn op on preamp
vop   op    0  {vfire}
von   on    0  {vfire}
hop   iop   0  vop 1
hon   ion   0  von 1

.control
set num_threads=1
save v(clk) v(xdut.x1.en) v(xdut.x2.xp) v(xdut.x2.xn) v(xdut.pp) v(xdut.pn)

* ------------------------------------------------------------------------------
* Integration time and firing level
* ------------------------------------------------------------------------------
* Integration runs from the tail turning on until the first latch decision
* node leaves ground by a tenth of VDD, where regeneration takes over.
tran 5p 4n
meas tran t_on when v(xdut.x1.en)=$&half rise=1
meas tran t_xp when v(xdut.x2.xp)=$&start rise=1 td=1.2n
meas tran t_xn when v(xdut.x2.xn)=$&start rise=1 td=1.2n
let t_fire = t_xp
if t_xn < t_xp
  let t_fire = t_xn
end
let t_int = t_fire - t_on
let level = 0.5 * (v(xdut.pp) + v(xdut.pn))
meas tran v_fire find level at=$&t_fire
set integration = "$&t_int"
set firing = "$&v_fire"
setplot const

* ------------------------------------------------------------------------------
* Transconductance and output noise current
* ------------------------------------------------------------------------------
* The current sensors have 1 ohm gain, so v(iop, ion) reads the differential
* output current in amperes.
alterparam vfire = $firing
reset
ac lin 1 100meg 100meg
let gm = abs(v(iop) - v(ion))
set transconductance = "$&gm"
noise v(iop, ion) vnp lin 1 100meg 100meg
setplot noise1
let si = onoise_spectrum^2
set density = "$&si"
setplot const

let noise = sqrt($density / (2 * $transconductance^2 * $integration))
let noise_mv = noise * 1e3
let t_int_ns = $integration * 1e9
let gm_us = $transconductance * 1e6
echo "t_int_ns = $&t_int_ns"
echo "firing_level_v = $firing"
echo "gm_us = $&gm_us"
echo "comparator noise is an estimate, v_n^2 = S_i / (2 gm^2 T_int) from .noise of the preamplifier"
echo "noise_mv = $&noise_mv"
.endc
.end
