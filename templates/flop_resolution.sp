* {{edge_name}}: capture boundary to {{resolution}} s, then clock-to-Q just past it
* D settles at s = {{base}} plus the offset st, because $& prints six digits and the offset
* keeps them for the distance from the boundary
alterparam rd = {{data_ramp}}
alterparam v0 = {{v0}}
alterparam v1 = {{v1}}
alterparam h = {{h_far}}

{{capture_search}}

* points past the boundary, hi being its passing end
let const.j = 0
{{distances}}
while (ok ne 0) and (j lt {{count}})
  let const.st = hi + gs[j]
  alterparam s = '{{base}}+($&st)'
  reset
  tran {{t_step}} {{t_stop}}
  {{measure}}
  let const.n = n + 1
  echo "eptick mpoint edge={{edge}} at=$&st out=$&out dly=$&dly"
  let const.j = j + 1
  destroy all
end
