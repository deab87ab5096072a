* {{edge_name}}: plateau D to Q, setup against it, then hold
alterparam rd = {{data_ramp}}
alterparam v0 = {{v0}}
alterparam v1 = {{v1}}
alterparam s = {{s_far}}
alterparam h = {{h_far}}
reset
tran {{t_step}} {{t_stop}}
{{measure_setup}}
let const.tpdq = dly + {{s_far}}
let const.limit = {{limit_share}}*tpdq
let const.n = n + 1
echo "eptick lref edge={{edge}} out=$&out dq=$&tpdq"
destroy all

* setup: the least D-to-GATE time with D to Q at most the limit; lo fails, hi passes
let const.lo = {{s_lo}}
let const.hi = {{s_hi}}
let const.k = 0
let const.ends = 0
while k lt {{max_steps}}
  let const.st = (lo + hi)/2
  if k eq 0
    let const.st = lo
  end
  if k eq 1
    let const.st = hi
  end
  if (k gt 1) and ((ends lt 2) or (hi - lo le {{resolution}}))
    break
  end
  alterparam s = $&st
  reset
  tran {{t_step}} {{t_stop}}
  {{measure_setup}}
  let const.n = n + 1
  let const.dq = dly + st
  let const.pass = (out eq 1) and (dq le limit)
  echo "eptick lsu edge={{edge}} s=$&st out=$&out dq=$&dq"
  if (k eq 0) and (pass eq 0)
    let const.ends = ends + 1
  end
  if (k eq 1) and (pass ne 0)
    let const.ends = ends + 1
  end
  if k gt 1
    if pass ne 0
      let const.hi = st
    else
      let const.lo = st
    end
  end
  let const.k = k + 1
  destroy all
end
let const.ok = (ends eq 2) and (hi - lo le {{resolution}})
let const.lsu = hi
let const.lsulo = lo
echo "eptick lsetup edge={{edge}} ok=$&ok lo=$&lo hi=$&hi steps=$&k"
alterparam s = {{s_far}}

* hold: the least time D stays after GATE falls with Q kept and no excursion
let const.lo = {{h_lo}}
let const.hi = {{h_hi}}
let const.k = 0
let const.ends = 0
while k lt {{max_steps}}
  let const.st = (lo + hi)/2
  if k eq 0
    let const.st = lo
  end
  if k eq 1
    let const.st = hi
  end
  if (k gt 1) and ((ends lt 2) or (hi - lo le {{resolution}}))
    break
  end
  alterparam h = $&st
  reset
  tran {{t_step}} {{t_stop}}
  {{measure_hold}}
  let const.n = n + 1
  let const.pass = out eq 2
  echo "eptick lho edge={{edge}} h=$&st out=$&out"
  if (k eq 0) and (pass eq 0)
    let const.ends = ends + 1
  end
  if (k eq 1) and (pass ne 0)
    let const.ends = ends + 1
  end
  if k gt 1
    if pass ne 0
      let const.hi = st
    else
      let const.lo = st
    end
  end
  let const.k = k + 1
  destroy all
end
let const.hok = (ends eq 2) and (hi - lo le {{resolution}})
let const.lho = hi
echo "eptick lhold edge={{edge}} ok=$&hok lo=$&lo hi=$&hi steps=$&k"
alterparam h = {{h_far}}
