* outcome of one latch transient: Q must follow D to v1 and stay there after GATE falls;
* 1 captured, 2 kept at v0, 3 unresolved, 4 disturbed after capture
let tq = -1
meas tran tq when v(q)={{q_mid}} cross=1 from={{t_from}}
meas tran qend find v(q) at={{t_end}}
let dly = tq - {{t_edge}}
let out = 3
if (abs(qend - {{q1}}) lt {{band}}) and (tq gt 0)
  let out = 1
  let tqs = tq + {{settle}}
  if tqs lt {{t_end}}
    meas tran qlo min v(q) from=$&tqs to={{t_end}}
    meas tran qhi max v(q) from=$&tqs to={{t_end}}
    if (abs(qlo - {{q1}}) gt {{band}}) or (abs(qhi - {{q1}}) gt {{band}})
      let out = 4
    end
  end
end
if abs(qend - {{q0}}) lt {{band}}
  let out = 2
end
