* {{edge_name}}: reference, capture boundary, least D-to-Q, hold
alterparam rd = {{data_ramp}}
alterparam v0 = {{v0}}
alterparam v1 = {{v1}}
alterparam s = {{s_far}}
alterparam h = {{h_far}}
{{reference}}

{{capture_search}}

let const.tm = hi
let const.fok = 0
* {{predicted_points}} points about the least D-to-Q point predicted from the pairs around (tm plus
* the distance predicted for it) may do; the search below runs where they do not
let const.pm = {{predicted}}
let const.best = 1
let const.bests = 0
let const.bestd = 0
if (ok ne 0) and (pm ne 0)
{{predicted_stencil}}
  let const.bests = tm + {{offset}}
  let const.best = gg[{{predicted_middle}}]
  let const.bestd = best - bests
  let const.nf = {{predicted_points}}
  if best lt 1
{{fit}}
  end
  if (fok eq 0) or (abs(setup - bests) gt {{stencil}})
    let const.pm = 0
    let const.fok = 0
    let const.best = 1
  end
end

* least D-to-Q in u = ln((s - tm)/1ps), with tm the passing end: golden-section steps,
* then parabolic steps through the best point and its neighbours where the vertex lies
* inside them; f = 1 marks a bracket end never evaluated
if (ok ne 0) and (pm eq 0)
  let const.ga = {{u_lo}}
  let const.gb = {{u_hi}}
  let const.fa = 1
  let const.fb = 1
  let const.gx1 = gb - 0.6180339887*(gb - ga)
  let const.gx2 = ga + 0.6180339887*(gb - ga)
  let const.gf1 = 1
  let const.gf2 = 1
  let const.k = 0
  while k lt {{min_steps}}
    let const.mode = 0
    let const.gu = gx1
    if k eq 1
      let const.gu = gx2
    end
    if k gt 1
      let const.mode = 2
      if gf1 lt gf2
        let const.mode = 1
      end
      if k ge {{golden_steps}}
        if gf1 lt gf2
          let const.p1 = ga
          let const.q1 = fa
          let const.p2 = gx1
          let const.q2 = gf1
          let const.p3 = gx2
          let const.q3 = gf2
        else
          let const.p1 = gx1
          let const.q1 = gf1
          let const.p2 = gx2
          let const.q2 = gf2
          let const.p3 = gb
          let const.q3 = fb
        end
        let const.den = (p2 - p1)*(q2 - q3) - (p2 - p3)*(q2 - q1)
        if (q1 lt 1) and (q3 lt 1) and (abs(den) gt 0)
          let const.pu = p2 - 0.5*((p2 - p1)*(p2 - p1)*(q2 - q3) - (p2 - p3)*(p2 - p3)*(q2 - q1))/den
          if (pu gt p1) and (pu lt p3) and (abs(pu - p2) gt 1e-3)
            let const.mode = 3
            let const.gu = pu
          end
        end
      end
      if mode eq 1
        let const.gb = gx2
        let const.fb = gf2
        let const.gx2 = gx1
        let const.gf2 = gf1
        let const.gx1 = gb - 0.6180339887*(gb - ga)
        let const.gu = gx1
      end
      if mode eq 2
        let const.ga = gx1
        let const.fa = gf1
        let const.gx1 = gx2
        let const.gf1 = gf2
        let const.gx2 = ga + 0.6180339887*(gb - ga)
        let const.gu = gx2
      end
    end
    let const.st = tm + 1e-12*exp(gu)
    alterparam s = $&st
    reset
    tran {{t_step}} {{t_stop}}
    {{measure}}
    let const.n = n + 1
    let const.gf = 1
    if out eq 1
      let const.gf = st + dly
    end
    echo "eptick min edge={{edge}} s=$&st out=$&out dly=$&dly mode=$&mode"
    let const.gs[k] = st
    let const.gg[k] = gf
    if (k eq 0) or (mode eq 1)
      let const.gf1 = gf
    end
    if (k eq 1) or (mode eq 2)
      let const.gf2 = gf
    end
    if mode eq 3
      let const.ga = p1
      let const.fa = q1
      let const.gb = p3
      let const.fb = q3
      if gu lt p2
        let const.gx1 = gu
        let const.gf1 = gf
        let const.gx2 = p2
        let const.gf2 = q2
      else
        let const.gx1 = p2
        let const.gf1 = q2
        let const.gx2 = gu
        let const.gf2 = gf
      end
    end
    if gf lt best
      let const.best = gf
      let const.bests = st
      let const.bestd = dly
    end
    let const.k = k + 1
    destroy all
  end
end
if (ok ne 0) and (pm eq 0)
{{searched_stencil}}
  let const.nf = {{min_steps}} + 4
{{fit}}
end

* hold limit: the pushout at setup, but no less than the floor
let const.floor = {{floor_share}}*tcq0
if floor lt {{floor_least}}
  let const.floor = {{floor_least}}
end
let const.limit = tcqv
if tcqv lt tcq0 + floor
  let const.limit = tcq0 + floor
end
echo "eptick setup edge={{edge}} path=$&pm ok=$&fok s=$&setup dly=$&tcqv tcq0=$&tcq0 limit=$&limit best=$&bests bestd=$&bestd bestq=$&best points=$&np"

* hold with setup far
alterparam s = {{s_far}}
{{hold_search}}
alterparam h = {{h_far}}
