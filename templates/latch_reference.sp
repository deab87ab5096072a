* plateau D to Q of D {{edge}}, setup and hold far
alterparam rd = {{data_ramp}}
alterparam v0 = {{v0}}
alterparam v1 = {{v1}}
alterparam s = {{s_far}}
alterparam h = {{h_far}}
reset
tran {{t_step}} {{t_stop}}
{{measure}}
let const.tcq0 = dly + {{s_far}}
echo "eptick ref edge={{edge}} out=$&out dly=$&tcq0"
destroy all
