* direct run {{id}}: D {{edge}}, s = {{s}}, h = {{h}}
alterparam rd = {{data_ramp}}
alterparam v0 = {{v0}}
alterparam v1 = {{v1}}
alterparam s = {{s}}
alterparam h = {{h}}
reset
tran {{t_step}} {{t_stop}}
{{measure}}
let dq = dly + {{s}}
echo "eptick ldirect id={{id}} edge={{edge}} out=$&out dq=$&dq"
destroy all
