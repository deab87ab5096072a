* {{what}}: bisection in {{var}}, lo fails and hi passes, from the predicted bracket and,
* where its ends agree, from the wide one
let const.lo = {{lo}}
let const.hi = {{hi}}
let const.tries = {{first_try}}
let const.ends = 0
let const.k = 0
while (ends lt 2) and (tries lt 2) and ({{guard}})
  let const.ends = 0
  let const.j = 0
  while j lt 2
    let const.st = lo
    if j eq 1
      let const.st = hi
    end
    alterparam {{var}} = $&st
    reset
    tran {{t_step}} {{t_stop}}
    {{measure}}
    let const.n = n + 1
    {{after}}
    let const.pass = {{pass}}
    echo "eptick {{kind}} edge={{edge}} {{var}}=$&st end=1 out=$&out {{fields}}"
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
let const.{{result}} = ends eq 2
let const.m = 0
while ({{result}} ne 0) and (hi - lo gt {{resolution}}) and (m lt {{max_steps}})
  let const.st = (lo + hi)/2
  alterparam {{var}} = $&st
  reset
  tran {{t_step}} {{t_stop}}
  {{measure}}
  let const.n = n + 1
  {{after}}
  let const.pass = {{pass}}
  echo "eptick {{kind}} edge={{edge}} {{var}}=$&st end=0 out=$&out {{fields}}"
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
  let const.{{result}} = 0
end
echo "eptick {{kind}}result edge={{edge}} ok=$&{{result}} lo=$&lo hi=$&hi steps=$&k"
