* unseen point {{id}} of the D {{edge}} contour: {{what}} = {{fixed}} held, the other bisected
* in [{{lo}}, {{hi}}] and, where those ends agree, in [{{wide_lo}}, {{wide_hi}}]
let const.vary = {{vary}}
let const.fixed = {{fixed}}
let const.lo = {{lo}}
let const.hi = {{hi}}
let const.limit = tcq0 + {{criterion}}
let const.tries = 0
let const.ends = 0
let const.k = 0
while (ends lt 2) and (tries lt 2)
  let const.ends = 0
  let const.j = 0
  while j lt 2
    let const.st = lo
    if j eq 1
      let const.st = hi
    end
    if vary eq 1
      let const.cs = st
      let const.ch = fixed
    else
      let const.cs = fixed
      let const.ch = st
    end
    alterparam s = $&cs
    alterparam h = $&ch
    reset
    tran {{t_step}} {{t_stop}}
    {{measure}}
    let const.pass = {{pass}}
    echo "eptick vtr id={{id}} edge={{edge}} at=$&st out=$&out dly=$&dly"
    if (j eq 0) and (pass eq 0)
      let const.ends = ends + 1
    end
    if (j eq 1) and (pass ne 0)
      let const.ends = ends + 1
    end
    let const.j = j + 1
    let const.k = k + 1
    destroy all
  end
  if ends lt 2
    let const.lo = {{wide_lo}}
    let const.hi = {{wide_hi}}
  end
  let const.tries = tries + 1
end
let const.vok = ends eq 2
let const.m = 0
while (vok ne 0) and (hi - lo gt {{resolution}}) and (m lt {{max_steps}})
  let const.st = (lo + hi)/2
  if vary eq 1
    let const.cs = st
    let const.ch = fixed
  else
    let const.cs = fixed
    let const.ch = st
  end
  alterparam s = $&cs
  alterparam h = $&ch
  reset
  tran {{t_step}} {{t_stop}}
  {{measure}}
  let const.pass = {{pass}}
  echo "eptick vtr id={{id}} edge={{edge}} at=$&st out=$&out dly=$&dly"
  if pass ne 0
    let const.hi = st
  else
    let const.lo = st
  end
  let const.m = m + 1
  let const.k = k + 1
  destroy all
end
if hi - lo gt {{resolution}}
  let const.vok = 0
end
echo "eptick vpoint id={{id}} edge={{edge}} ok=$&vok value=$&hi transients=$&k"
