* setup: the vertex of a least-squares parabola in s + tcq through the captured points
* within two stencil steps of the least one, in picoseconds from it; the hold limit is tcq
* at the vertex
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
while j lt nf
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
    echo "eptick fit edge={{edge}} path=$&pm s=$&fs x=$&x y=$&y"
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
