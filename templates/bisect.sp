* {{what}}: bisection in {{var}}, lo fails and hi passes. It halves the first bracket
* without running its ends, because a predicted bracket nearly always holds the boundary and
* the halving runs on both sides of it. An end is run only where no step fell on its side;
* where that end agrees, the bracket is widened beyond it, four times as wide each time, up
* to the wide bracket and at most {{max_widenings}} times; a wide end that agrees ends the
* search unresolved. The step limit holds for each bracket.{{interpolation_note}}
let const.lo = {{lo}}
let const.hi = {{hi}}
let const.klo = 0
let const.khi = 0
let const.width = hi - lo
let const.dead = 0
let const.grown = 0
let const.m = 0
let const.k = 0
let const.busy = 1
{{start}}
while (busy ne 0) and ({{guard}})
  while (hi - lo gt {{resolution}}) and (m lt {{max_steps}})
    let const.st = (lo + hi)/2
{{choose}}
    {{apply}}
    reset
    tran {{t_step}} {{t_stop}}
    {{measure}}
    let const.n = n + 1
    {{after}}
    let const.pass = {{pass}}
{{value}}
    echo "eptick {{kind}} edge={{edge}} {{var}}=$&st end=0 pass=$&pass out=$&out {{fields}}"
    if pass ne 0
      let const.hi = st
      let const.khi = 1
{{keep_pass}}
    else
      let const.lo = st
      let const.klo = 1
{{keep_fail}}
    end
{{judge}}
    let const.m = m + 1
    let const.k = k + 1
    destroy all
  end
  let const.busy = 0
  if (hi - lo le {{resolution}}) and ((klo eq 0) or (khi eq 0))
    let const.st = hi
    if klo eq 0
      let const.st = lo
    end
    {{apply}}
    reset
    tran {{t_step}} {{t_stop}}
    {{measure}}
    let const.n = n + 1
    {{after}}
    let const.pass = {{pass}}
{{value}}
    echo "eptick {{kind}} edge={{edge}} {{var}}=$&st end=1 pass=$&pass out=$&out {{fields}}"
    let const.k = k + 1
    destroy all
    if klo eq 0
      if pass eq 0
        let const.klo = 1
{{keep_fail}}
      else
        if (lo gt {{wide_lo}}) and (grown lt {{max_widenings}})
          let const.hi = lo
          let const.khi = 1
{{keep_pass}}
{{forget_fail}}
          let const.width = 4*width
          let const.m = 0
          let const.grown = grown + 1
          let const.lo = hi - width
          if lo lt {{wide_lo}}
            let const.lo = {{wide_lo}}
          end
        else
          let const.dead = 1
        end
      end
    else
      if pass ne 0
        let const.khi = 1
{{keep_pass}}
      else
        if (hi lt {{wide_hi}}) and (grown lt {{max_widenings}})
          let const.lo = hi
          let const.klo = 1
{{keep_fail}}
{{forget_pass}}
          let const.width = 4*width
          let const.m = 0
          let const.grown = grown + 1
          let const.hi = lo + width
          if hi gt {{wide_hi}}
            let const.hi = {{wide_hi}}
          end
        else
          let const.dead = 1
        end
      end
    end
    if (dead eq 0) and ((klo eq 0) or (khi eq 0) or (hi - lo gt {{resolution}}))
      let const.busy = 1
    end
  end
end
let const.{{result}} = (klo ne 0) and (khi ne 0) and (hi - lo le {{resolution}})
echo "eptick {{kind}}result edge={{edge}} ok=$&{{result}} lo=$&lo hi=$&hi steps=$&k"
