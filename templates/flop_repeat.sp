* repeat {{id}}: D {{edge}} at s = {{s}}, h = {{h}}, then clock and D {{shift}} later
* both values live in the const plot, so they outlast each transient's own plot
setplot const
let first = 0
let diff = 0
alterparam rd = {{data_ramp}}
alterparam v0 = {{v0}}
alterparam v1 = {{v1}}
alterparam s = {{s}}
alterparam h = {{h}}
reset
tran {{t_step}} {{t_stop}}
{{measure}}
let const.first = dly
echo "eptick repeat id={{id}} run=0 edge={{edge}} out=$&out dly=$&dly"
destroy all

* shifted run
alterparam t1 = {{t_init_shifted}}
alterparam t2 = {{t_fall_shifted}}
alterparam te = {{t_edge_shifted}}
reset
tran {{t_step}} {{t_stop_shifted}}
{{measure_shifted}}
let const.diff = dly - first
echo "eptick repeat id={{id}} run=1 edge={{edge}} out=$&out dly=$&dly diff=$&diff"
destroy all
alterparam t1 = {{t_init}}
alterparam t2 = {{t_fall}}
alterparam te = {{t_edge}}
