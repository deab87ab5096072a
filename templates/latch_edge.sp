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

{{setup_search}}
let const.lsu = hi
let const.lsulo = lo
alterparam s = {{s_far}}

{{hold_search}}
let const.lho = hi
alterparam h = {{h_far}}
