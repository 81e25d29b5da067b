settle: thresholds, pulse length and low time of the reset detector, OUT driven through 10 MOhm
.include circuit/mbf_bias.spice
.include circuit/mbf_vcm.spice
.include circuit/mbf_settle.spice
.include benches/electrode.spice

* CONVERGENCE
.option rshunt=1e16

VDD vdd 0 {vdd}
XREF vdd iref reference
XBIAS vdd 0 iref vbn vbp vb4 vbs r mbf_bias
XVCM vdd 0 vnb vcm vpb mbf_vcm
VFS fs 0 0
XDUT vdd 0 fs out vnb vpb vbp vbs rs rh mbf_settle

* The source sweeps OUT to the low rail and holds it there for two pulses, then sweeps it to the
* high rail once the low time has ended. The resistor lets the output reset take OUT to mid-supply.
VSRC src 0 pwl(0 {vdd/2} 20m {vdd/2} 120m 0 0.85 0 0.86 {vdd/2} 1.4 {vdd/2} 1.6 {vdd})
RSRC src out 10meg
COUT out 0 1p

.control
save v(out) v(src) v(rs) v(rh) v(vdd) v(vcm)
tran 50u 1.7 0 50u
* Rising edges are taken at 0.8 and falling edges at 0.2 of VDD, and each search starts 1 ms after
* the edge before, because ngspice found three edges within 3 us of the first rise at tt.
let high = v(vdd)[0] * 0.8
let low = v(vdd)[0] * 0.2
meas tran rise1 when v(rs)=$&high rise=1
let after = rise1 + 1m
meas tran fall1 when v(rs)=$&low fall=1 td=$&after
let after = fall1 + 1m
meas tran rise2 when v(rs)=$&high rise=1 td=$&after
meas tran rise3 when v(rs)=$&high rise=1 td=1.4
meas tran low_src find v(src) at=$&rise1
meas tran high_src find v(src) at=$&rise3
let start = rise1 + 1m
let stop = fall1 - 1m
meas tran rh_min min v(rh) from=$&start to=$&stop
let middle = (rise1 + fall1) / 2
meas tran out_held find v(out) at=$&middle
meas tran vcm_rest find v(vcm) at=$&fall1
let low_mv = low_src * 1000
let high_mv = high_src * 1000
let pulse_ms = (fall1 - rise1) * 1000
let low_time_ms = (rise2 - fall1) * 1000
echo "low_mv = $&low_mv"
echo "high_mv = $&high_mv"
echo "pulse_ms = $&pulse_ms"
echo "low_time_ms = $&low_time_ms"
echo "rh_min_v = $&rh_min"
let out_held_mv = (out_held - vcm_rest) * 1000
let vcm_mv = vcm_rest * 1000
echo "out_held_mv = $&out_held_mv"
echo "vcm_mv = $&vcm_mv"
.endc
.end
