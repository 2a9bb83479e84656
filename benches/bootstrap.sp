bootstrap: device stress of the sampling switch
* ==============================================================================
* bootstrap.sp : sampling switch stress
* ==============================================================================

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* A 2.5 MHz full-scale sine peaks inside the first and third sampling windows
* (100 ns and 300 ns), and the run ends 19 ns after the third one closes.
* SAMPLE has the 50 ps edges of the controller's output bridges, because the
* Miller overshoot of the SAMPLE buffer sets the worst stress.
* The on-resistance runs of the switch and model benches take this circuit with
* ron_mode set: SAMPLE held high, VINP parked at one level and 100 uA pulled
* from the output.

.param fin      = 2.5e6
.param amp      = 0.6
.param ron_mode = 0
.param level    = 0.2
.param itest    = 100u
.param period   = 100n
.param width    = {31.25n - 0.05n + ron_mode * 1u}

vddb  vddb  0 {vdd}
vddd  vddd  0 {vdd}
vrefs vrefs 0 {vref}
rref  vrefs vref 10

vinp  sinp  0 dc 0 sin({vcm + ron_mode * (level - vcm)} {amp * (1 - ron_mode)} {fin})
vinn  sinn  0 dc 0 sin({vcm} {-amp * (1 - ron_mode)} {fin})
rinp  sinp  inp 50
rinn  sinn  inn 50

vsmp  ssmp  0 pulse(0 {vdd} 90n 50p 50p {width} {period})
rsmp  ssmp  smp 50

itst  outp  0 pulse(0 {ron_mode * itest} 110n 1n 1n 1 1)

* ------------------------------------------------------------------------------
* Switches and their load
* ------------------------------------------------------------------------------

xp    vddb 0 smp inp outp bootstrap
xn    vddb 0 smp inn outn bootstrap
xdac  vddd 0 vref outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
ccmpp outp 0 10f
ccmpn outn 0 10f
* comparator input estimate on each top plate

.control
set num_threads=1
save v(smp) v(inp) v(outp) v(xp.sampleb) v(xp.samplet) v(xp.hold) v(xp.gate) v(xn.sampleb) v(xn.samplet) v(xn.hold) v(xn.gate) v(vddb) i(vddb)

* ------------------------------------------------------------------------------
* Stress over three conversions
* ------------------------------------------------------------------------------

tran 10p 340n

* Terminal pairs of the 1.8 V devices (the three SAMPLE inverters), both sides
let stress = vector(22)
let stress[0] = vecmax(abs(v(xp.sampleb) - v(smp)))
let stress[1] = vecmax(abs(v(xp.sampleb) - v(vddb)))
let stress[2] = vecmax(abs(v(smp) - v(vddb)))
let stress[3] = vecmax(abs(v(xp.sampleb)))
let stress[4] = vecmax(abs(v(smp)))
let stress[5] = vecmax(abs(v(xp.samplet) - v(xp.sampleb)))
let stress[6] = vecmax(abs(v(xp.samplet) - v(vddb)))
let stress[7] = vecmax(abs(v(xp.samplet)))
let stress[8] = vecmax(abs(v(xp.hold) - v(xp.samplet)))
let stress[9] = vecmax(abs(v(xp.hold) - v(vddb)))
let stress[10] = vecmax(abs(v(xp.hold)))
let stress[11] = vecmax(abs(v(xn.sampleb) - v(smp)))
let stress[12] = vecmax(abs(v(xn.sampleb) - v(vddb)))
let stress[13] = vecmax(abs(v(smp) - v(vddb)))
let stress[14] = vecmax(abs(v(xn.sampleb)))
let stress[15] = vecmax(abs(v(smp)))
let stress[16] = vecmax(abs(v(xn.samplet) - v(xn.sampleb)))
let stress[17] = vecmax(abs(v(xn.samplet) - v(vddb)))
let stress[18] = vecmax(abs(v(xn.samplet)))
let stress[19] = vecmax(abs(v(xn.hold) - v(xn.samplet)))
let stress[20] = vecmax(abs(v(xn.hold) - v(vddb)))
let stress[21] = vecmax(abs(v(xn.hold)))
let worst = vecmax(stress)
echo "worst_stress_v = $&worst"

meas tran gate_max_v max v(xp.gate) from=90n to=340n

* Turn-on: SAMPLE edge to 90 % of the boosted gate-source voltage, second window
meas tran vdd_pin find v(vddb) at=1n
let sample_level = v(smp) / vdd_pin
meas tran sample_edge when sample_level=0.5 rise=2
let boost = v(xp.gate) - v(inp)
meas tran boost_end find boost at=215n
let boost_level = boost / boost_end
meas tran boosted when boost_level=0.9 rise=1 from=190n to=215n
let turn_on_ns = (boosted - sample_edge) * 1e9
echo "turn_on_ns = $&turn_on_ns"
meas tran charge_c integ i(vddb) from=100n to=300n
let supply_ua = -charge_c / 200n / 2 * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
