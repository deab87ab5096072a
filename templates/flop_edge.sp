* {{edge_name}}: reference, capture boundary, least D-to-Q, hold
alterparam rd = {{data_ramp}}
alterparam v0 = {{v0}}
alterparam v1 = {{v1}}
alterparam s = {{s_far}}
alterparam h = {{h_far}}
reset
tran {{t_step}} {{t_stop}}
{{measure}}
let const.tcq0 = dly
let const.n = n + 1
echo "eptick ref edge={{edge}} out=$&out dly=$&dly"
destroy all

{{capture_search}}

* least D-to-Q in u = ln((s - tm)/1ps), with tm the passing end: golden-section steps,
* then parabolic steps through the best point and its neighbours where the vertex lies
* inside them; f = 1 marks a bracket end never evaluated
let const.best = 1
let const.bests = 0
let const.bestd = 0
if ok ne 0
  let const.tm = hi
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
* four more points about the least one, 1 and 2 stencil steps either side, so that the
* parabola sees the curve on both sides; out of a run of points gathered close together
* the fit could read only noise
let const.j = 0
while (ok ne 0) and (j lt 4)
  let const.x = (j - 2)*{{stencil}}
  if j ge 2
    let const.x = x + {{stencil}}
  end
  let const.st = bests + x
  alterparam s = $&st
  reset
  tran {{t_step}} {{t_stop}}
  {{measure}}
  let const.n = n + 1
  let const.gf = 1
  if out eq 1
    let const.gf = st + dly
  end
  echo "eptick min edge={{edge}} s=$&st out=$&out dly=$&dly mode=4"
  let const.gs[{{min_steps}} + j] = st
  let const.gg[{{min_steps}} + j] = gf
  let const.j = j + 1
  destroy all
end

* setup: the vertex of a least-squares parabola in s + tcq through the captured points
* within two stencil steps of the least one, in picoseconds from it; the hold limit is tcq
* at the vertex
let const.fok = 0
let const.np = 0
let const.fx = 0
let const.fx2 = 0
let const.fx3 = 0
let const.fx4 = 0
let const.fy = 0
let const.fxy = 0
let const.fx2y = 0
let const.xlo = 1e9
let const.xhi = -1e9
let const.j = 0
while (ok ne 0) and (j lt {{min_steps}} + 4)
  let const.fs = gs[j]
  let const.fg = gg[j]
  if (fg lt 1) and (abs(fs - bests) le 2*{{stencil}} + 1e-16)
    let const.x = (fs - bests)*1e12
    let const.y = (fg - best)*1e12
    let const.np = np + 1
    let const.fx = fx + x
    let const.fx2 = fx2 + x*x
    let const.fx3 = fx3 + x*x*x
    let const.fx4 = fx4 + x*x*x*x
    let const.fy = fy + y
    let const.fxy = fxy + x*y
    let const.fx2y = fx2y + x*x*y
    if x lt xlo
      let const.xlo = x
    end
    if x gt xhi
      let const.xhi = x
    end
    echo "eptick fit edge={{edge}} s=$&fs x=$&x y=$&y"
  end
  let const.j = j + 1
end
let const.den = np*(fx2*fx4 - fx3*fx3) - fx*(fx*fx4 - fx3*fx2) + fx2*(fx*fx3 - fx2*fx2)
let const.setup = 0
let const.tcqv = 0
if (np ge 3) and (abs(den) gt 0)
  let const.c0 = (fy*(fx2*fx4 - fx3*fx3) - fx*(fxy*fx4 - fx3*fx2y) + fx2*(fxy*fx3 - fx2*fx2y))/den
  let const.c1 = (np*(fxy*fx4 - fx3*fx2y) - fy*(fx*fx4 - fx3*fx2) + fx2*(fx*fx2y - fxy*fx2))/den
  let const.c2 = (np*(fx2*fx2y - fxy*fx3) - fx*(fx*fx2y - fxy*fx2) + fy*(fx*fx3 - fx2*fx2))/den
  if c2 gt 0
    let const.x = -c1/(2*c2)
    if (x ge xlo) and (x le xhi)
      let const.fok = 1
      let const.setup = bests + x*1e-12
      let const.tcqv = best + (c0 + c1*x + c2*x*x)*1e-12 - setup
    end
  end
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
echo "eptick setup edge={{edge}} ok=$&fok s=$&setup dly=$&tcqv tcq0=$&tcq0 limit=$&limit best=$&bests bestd=$&bestd bestq=$&best points=$&np"

* hold with setup far
alterparam s = {{s_far}}
{{hold_search}}
alterparam h = {{h_far}}
