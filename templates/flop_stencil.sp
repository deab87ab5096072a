* {{what}}: {{count}} points {{stencil}} apart about s = {{centre}}
let const.j = 0
let const.sc = {{centre}}
while j lt {{count}}
  let const.x = (j - {{half}})*{{stencil}}
  if ({{count}} eq 4) and (j ge 2)
    let const.x = x + {{stencil}}
  end
  let const.st = sc + x
  alterparam s = $&st
  reset
  tran {{t_step}} {{t_stop}}
  {{measure}}
  let const.n = n + 1
  let const.gf = 1
  if out eq 1
    let const.gf = st + dly
  end
  echo "eptick min edge={{edge}} s=$&st out=$&out dly=$&dly mode={{mode}}"
  let const.gs[{{first}} + j] = st
  let const.gg[{{first}} + j] = gf
  let const.j = j + 1
  destroy all
end
