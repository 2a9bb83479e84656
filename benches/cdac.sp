cdac: array capacitance, alpha and MSB settling of the capacitor DAC
* ==============================================================================
* cdac.sp : array capacitance, alpha and MSB settling
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
* Both inputs ramp 100 mV together in the first sample, so that the charge
* through the ammeters gives each top plate's capacitance.

vddd  vddd  0 {vdd}
vddb  vddb  0 {vdd}
vrefs vrefs 0 {vref}
rref  vrefs vref 10

vinp  sinp  0 pwl(0 {vcm - 0.05} 32n {vcm - 0.05} 46n {vcm + 0.05})
vinn  sinn  0 pwl(0 {vcm - 0.05} 32n {vcm - 0.05} 46n {vcm + 0.05})
rinp  sinp  inp 50
rinn  sinn  inn 50

vsmp  ssmp  0 pulse(0 {vdd} 20n 100p 100p 31.15n 100n)
rsmp  ssmp  smp 50

* ------------------------------------------------------------------------------
* DAC controls
* ------------------------------------------------------------------------------
* First conversion: UP[8] at 60 ns, UP[0] at 70 ns and SHORT at 80 ns, all
* released at 115 ns. Second conversion: one decision a cycle from 157.5 ns,
* alternating UP and DN, released at 213.75 ns.

.param tr = 50p
vup8  cup8  0 pwl(0 0 60n 0 {60n + tr} {vdd} 115n {vdd} {115n + tr} 0 157.5n 0 {157.5n + tr} {vdd} 213.75n {vdd} {213.75n + tr} 0)
vdn7  cdn7  0 pwl(0 0 163.75n 0 {163.75n + tr} {vdd} 213.75n {vdd} {213.75n + tr} 0)
vup6  cup6  0 pwl(0 0 170n 0 {170n + tr} {vdd} 213.75n {vdd} {213.75n + tr} 0)
vdn5  cdn5  0 pwl(0 0 176.25n 0 {176.25n + tr} {vdd} 213.75n {vdd} {213.75n + tr} 0)
vup4  cup4  0 pwl(0 0 182.5n 0 {182.5n + tr} {vdd} 213.75n {vdd} {213.75n + tr} 0)
vdn3  cdn3  0 pwl(0 0 188.75n 0 {188.75n + tr} {vdd} 213.75n {vdd} {213.75n + tr} 0)
vup2  cup2  0 pwl(0 0 195n 0 {195n + tr} {vdd} 213.75n {vdd} {213.75n + tr} 0)
vdn1  cdn1  0 pwl(0 0 201.25n 0 {201.25n + tr} {vdd} 213.75n {vdd} {213.75n + tr} 0)
vup0  cup0  0 pwl(0 0 70n 0 {70n + tr} {vdd} 115n {vdd} {115n + tr} 0 207.5n 0 {207.5n + tr} {vdd} 213.75n {vdd} {213.75n + tr} 0)
vsht  csht  0 pwl(0 0 80n 0 {80n + tr} {vdd} 115n {vdd} {115n + tr} 0)
rup8  cup8  up8 50
rdn7  cdn7  dn7 50
rup6  cup6  up6 50
rdn5  cdn5  dn5 50
rup4  cup4  up4 50
rdn3  cdn3  dn3 50
rup2  cup2  up2 50
rdn1  cdn1  dn1 50
rup0  cup0  up0 50
rsht  csht  sht 50

* ------------------------------------------------------------------------------
* Sampling switches, DAC and comparator load
* ------------------------------------------------------------------------------

xp    vddb 0 smp inp outp bootstrap
xn    vddb 0 smp inn outn bootstrap
vamp  outp  topp 0
vamn  outn  topn 0
ccmpp outp  0 10f
ccmpn outn  0 10f
* comparator input estimate on each top plate

xdac  vddd 0 vref topp topn up8 0 up6 0 up4 0 up2 0 up0 0 dn7 0 dn5 0 dn3 0 dn1 0 sht cdac

.control
set num_threads=1
save v(topp) v(topn) v(vref) v(vrefs) v(vddd) v(up8) v(up0) v(sht) i(vamp) i(vamn) i(vddd) i(vrefs)
tran 10p 220n

* ------------------------------------------------------------------------------
* Top-plate capacitance of each side
* ------------------------------------------------------------------------------

meas tran charge_p integ i(vamp) from=31n to=50n
meas tran charge_n integ i(vamn) from=31n to=50n
meas tran top_p0 find v(topp) at=31n
meas tran top_p1 find v(topp) at=50n
meas tran top_n0 find v(topn) at=31n
meas tran top_n1 find v(topn) at=50n
let array_pf   = charge_p / (top_p1 - top_p0) * 1e12
let array_n_pf = charge_n / (top_n1 - top_n0) * 1e12
echo "array_pf = $&array_pf"
echo "array_n_pf = $&array_n_pf"

* ------------------------------------------------------------------------------
* MSB and LSB steps, alpha
* ------------------------------------------------------------------------------

let diff = v(topp) - v(topn)
meas tran vref_pin find v(vref) at=59.9n
meas tran diff0 find diff at=59.9n
meas tran diff1 find diff at=69.9n
meas tran diff2 find diff at=79.9n
let msb_step = diff1 - diff0
let lsb_step = diff2 - diff1
let alpha = -msb_step / (0.5 * vref_pin)
let msb_lsb = msb_step / lsb_step
let lsb_mv = -lsb_step * 1000
echo "alpha = $&alpha"
echo "msb_lsb = $&msb_lsb"
echo "lsb_mv = $&lsb_mv"

* ------------------------------------------------------------------------------
* MSB settling from the UP[8] edge
* ------------------------------------------------------------------------------
* Errors are counted in half LSBs of the ideal reference (1.17 mV at 1.2 V), and
* edges at half the supply.

meas tran vref_source find v(vrefs) at=1n
meas tran vdd_pin find v(vddd) at=1n
let half_lsb = vref_source / 1024
let error = abs(diff - diff1) / half_lsb
let control = v(up8) / vdd_pin
meas tran edge when control=0.5 rise=1
meas tran settled when error=1 fall=last from=60n to=69n
let settle_ns = (settled - edge) * 1e9
let tau_ns = settle_ns / ln(abs(msb_step) / half_lsb)
echo "settle_ns = $&settle_ns"
echo "tau_ns = $&tau_ns"

* ------------------------------------------------------------------------------
* Calibration short
* ------------------------------------------------------------------------------

let residue = abs(diff) / half_lsb
let control = v(sht) / vdd_pin
meas tran short_edge when control=0.5 rise=1
meas tran shorted when residue=1 fall=last from=80n to=114n
let short_ns = (shorted - short_edge) * 1e9
echo "short_ns = $&short_ns"

* ------------------------------------------------------------------------------
* Supply and reference charge of one conversion
* ------------------------------------------------------------------------------

meas tran charge_vdd integ i(vddd) from=120n to=220n
meas tran charge_ref integ i(vrefs) from=120n to=220n
let predriver_ua = -charge_vdd / 100n * 1e6
let ref_charge_pc = -charge_ref * 1e12
echo "predriver_ua = $&predriver_ua"
echo "ref_charge_pc = $&ref_charge_pc"
.endc
.end
