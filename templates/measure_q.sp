* outcome of one transient: 1 captured, 2 kept, 3 unresolved, 4 disturbed
let tq = -1
meas tran tq when v(q)={{q_mid}} cross=1 from={{t_from}}
meas tran qend find v(q) at={{t_end}}
meas tran qmax max v(q) from={{t_from}} to={{t_end}}
meas tran qmin min v(q) from={{t_from}} to={{t_end}}
* meas keeps seven digits of a time, so the delay is measured as a difference, which keeps
* them for the delay itself where the edge lies ten nanoseconds into the run
let dly = -1
meas tran dly trig at={{t_edge}} targ v(q) val={{q_mid}} td={{t_from}} cross=1
let out = 3
if (abs(qend - {{q1}}) lt {{band}}) and (tq gt 0)
  let out = 1
end
if abs(qend - {{q0}}) lt {{band}}
  let out = 2
  if (abs(qmax - {{q0}}) gt {{band}}) or (abs(qmin - {{q0}}) gt {{band}})
    let out = 4
  end
end
