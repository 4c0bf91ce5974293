winc_lshift power-up default, both transitions and static current with three test gates per output

* SUPPLIES, VDDL 3 US AFTER VDD
vvdd vdd 0 pwl(0 0 2u {vdd})
vvddl vddl 0 pwl(0 0 5u 0 6u {vddl})
vvcm vcm 0 pwl(0 0 2u {vdd/2})

* INPUT FROM A KIT CELL
vstim stim 0 pwl(0 0 8u 0 8.001u {vddl} 12u {vddl} 12.001u 0)
xdrive in stim vddl 0 sg13g2_buf_1

* DUT
xdut in out out_n vddl vdd 0 winc_lshift

* LOAD, THREE TEST GATES AND 50 FF ON EACH OUTPUT
xload1 vcm vcm out out_n vdd 0 winc_tgate
xload2 vcm vcm out out_n vdd 0 winc_tgate
xload3 vcm vcm out out_n vdd 0 winc_tgate
cwire out 0 50f
cwire_n out_n 0 50f

.control
set num_threads=1
save v(vdd) v(vddl) v(in) v(out) v(out_n) i(vvdd)
tran 0.1n 16u 0 1n

let vsup = vecmax(v(vdd))
let half = vecmax(v(vddl)) / 2
let errors = 0

* VDDL OFF, UNTIL 4.9 US
let off = time lt 4.9e-6
let out_off_v = vecmax(v(out) * off)
let settled = (time gt 2e-6) * off
let out_n_off = vecmin(v(out_n) * settled + vsup * (1 - settled))
if out_off_v ge 0.1 * vsup
  let errors = errors + 1
end
if out_n_off le 0.9 * vsup
  let errors = errors + 1
end

* TRANSITIONS
* A missing crossing reads as 1 s, so the check fails instead of the measurement.
let after = (time gt 7.9e-6) * (v(in) gt half)
let t_in_rise = vecmin(time * after + (1 - after))
let after = (time gt t_in_rise) * (v(out) gt 0.9 * vsup)
let t_rise_ns = (vecmin(time * after + (1 - after)) - t_in_rise) * 1e9
let after = (time gt 11.9e-6) * (v(in) lt half)
let t_in_fall = vecmin(time * after + (1 - after))
let after = (time gt t_in_fall) * (v(out) lt 0.1 * vsup)
let t_fall_ns = (vecmin(time * after + (1 - after)) - t_in_fall) * 1e9
if t_rise_ns ge 50
  let errors = errors + 1
end
if t_fall_ns ge 50
  let errors = errors + 1
end

* STATIC CURRENT, LARGER OF BOTH INPUT STATES
let window = (time gt 11e-6) * (time lt 12e-6)
let charge = integ(-i(vvdd) * window)
let idd_high = charge[length(charge) - 1] / 1e-6
let window = (time gt 15e-6) * (time lt 16e-6)
let charge = integ(-i(vvdd) * window)
let idd_low = charge[length(charge) - 1] / 1e-6
let idd_static_ua = 1e6 * idd_high
if idd_low gt idd_high
  let idd_static_ua = 1e6 * idd_low
end
if idd_static_ua ge 1
  let errors = errors + 1
end

print errors t_rise_ns t_fall_ns out_off_v idd_static_ua
.endc
.end
