* point {{id}}
alterparam ramp = {{ramp}}
alterparam cl = {{load}}
alterparam ta = {{ta}}
alterparam tb = {{tb}}
{{extra}}
reset
tran {{t_step}} {{t_stop}}
let ya = -1
let ya_lo = -1
let ya_hi = -1
let yb = -1
let yb_lo = -1
let yb_hi = -1
meas tran ya when v(out)={{mid_a}} {{dir_a}}=1 from={{from_a}}
meas tran ya_lo when v(out)={{lo_a}} {{dir_a}}=1 from={{from_a}}
meas tran ya_hi when v(out)={{hi_a}} {{dir_a}}=1 from={{from_a}}
meas tran yb when v(out)={{mid_b}} {{dir_b}}=1 from={{from_b}}
meas tran yb_lo when v(out)={{lo_b}} {{dir_b}}=1 from={{from_b}}
meas tran yb_hi when v(out)={{hi_b}} {{dir_b}}=1 from={{from_b}}
let out = 1
if (ya lt 0) or (ya_lo lt 0) or (ya_hi lt 0) or (yb lt 0) or (yb_lo lt 0) or (yb_hi lt 0)
  let out = 3
end
let da = ya - {{in_a}}
let sa = abs(ya_hi - ya_lo)
let db = yb - {{in_b}}
let sb = abs(yb_hi - yb_lo)
echo "eptick point id={{id}} out=$&out da=$&da sa=$&sa db=$&db sb=$&sb"
destroy all
