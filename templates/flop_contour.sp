* contour of D {{edge}}: the setup end a span above the hold (or above zero, where the
* hold is negative), then h stepped halfway to the hold each time with s bisected until the
* slope dh/ds passes -1,
* then s stepped up with h bisected until h lies within the least width of the hold, or
* three spans past the setup end; every search passes on the limit. The bench sets the
* first point's bracket (clo, chi) before this fragment.
let const.hold = hi
let const.cok = (ok ne 0) and (hok ne 0)
let const.npts = 0
let const.branch = 1
let const.step = {{first_step}}
let const.last = 0
let const.send = bests + 3*{{span}}
while (cok ne 0) and (last eq 0)
  * where the next point is sought, and a predicted bracket for it
  let const.vary = 1
  if npts eq 0
    let const.fixed = hold + {{span}}
    if hold lt 0
      let const.fixed = {{span}}
    end
    let const.lo = clo
    let const.hi = chi
  else
    if branch eq 1
      * h halves its distance to the hold each step, so points gather at the knee
      let const.fixed = hold + (hb - hold)/2
      let const.pred = sb
      if (npts ge 2) and (abs(hb - ha) gt 1e-15)
        let const.pred = sb + (sb - sa)*(fixed - hb)/(hb - ha)
      end
      let const.w = abs(pred - sb)
      if w lt {{least_width}}
        let const.w = {{least_width}}
      end
      let const.lo = pred - w
      let const.hi = pred + w
      if ((hb - hold)/2 le {{least_width}}) or (npts ge {{max_points}} - 1)
        let const.branch = 2
      end
    end
    if branch eq 2
      let const.vary = 2
      let const.fixed = sb + step
      if (fixed ge send) or (npts ge {{max_points}} - 1)
        let const.fixed = send
        let const.last = 1
      end
      * extrapolate along the last segment, unless it was vertical
      let const.pred = hb
      if abs(sb - sa) gt 1e-15
        let const.pred = hb + (hb - ha)*(fixed - sb)/(sb - sa)
      end
      if pred lt hold
        let const.pred = hold
      end
      let const.w = abs(pred - hb)
      if w lt {{least_width}}
        let const.w = {{least_width}}
      end
      let const.lo = pred - w
      let const.hi = pred + w
    end
  end

  * the point's bisection in the variable it varies, from the predicted bracket, widened
  * where it must up to these ends
  if vary eq 1
    let const.wlo = tm
    let const.whi = send + {{span}}
  else
    let const.wlo = hold - {{least_width}}
    let const.whi = hold + {{span}}
  end
{{point_search}}
  if pok eq 0
    let const.cok = 0
  end

  * the point, then the branch switch and the step control
  let const.sa = sb
  let const.ha = hb
  if vary eq 1
    let const.sb = hi
    let const.hb = fixed
  else
    let const.sb = fixed
    let const.hb = hi
  end
  echo "eptick cpoint edge={{edge}} n=$&npts ok=$&cok s=$&sb h=$&hb branch=$&vary widened=$&grown transients=$&k"
  if npts eq 0
    let const.send = sb + 3*{{span}}
  end
  if npts ge 1
    let const.ds = sb - sa
    let const.dh = hb - ha
    if (branch eq 1) and (abs(dh) lt abs(ds))
      let const.branch = 2
      let const.step = abs(ds)
      if step lt {{least_width}}
        let const.step = {{least_width}}
      end
    end
    * cosine of the turn between the last two segments; below cos 15 degrees halves the step
    if (npts ge 2) and ((ds*ds + dh*dh)*(dsp*dsp + dhp*dhp) gt 0)
      let const.turn = (ds*dsp + dh*dhp)/sqrt((ds*ds + dh*dh)*(dsp*dsp + dhp*dhp))
      if turn lt 0.9659
        let const.step = step/2
      end
    end
    let const.dsp = ds
    let const.dhp = dh
  end
  if (vary eq 2) and (hb - hold le {{least_width}})
    let const.last = 1
  end
  let const.npts = npts + 1
end
echo "eptick contour edge={{edge}} ok=$&cok points=$&npts limit=$&limit tcq0=$&tcq0"
