* {{title}}
.lib {{models}} {{section}}
{{subckt}}
.temp {{temp}}
* The clock rises at t1 to store 0, then falls at ta, rises at tb, falls at tc, rises at tdd
* and falls at tee. D rises at td1, so the edge at tb must store 1, and falls at td2, so the
* edge at tdd must store 0. A run of high pulses moves tc and tee, a run of low ones ta and tc.
.param vdd={{vdd}} rr=1e-11 rf=1e-11 rd={{data_ramp}} cl={{load}}
.param t1=1e-10 ta=2e-10 tb=3e-10 tc=4e-10 tdd=5e-10 tee=6e-10 td1=2.5e-10 td2=4.5e-10

vdd vpwr 0 'vdd'
vclk {{clock}} 0 pwl(0 0 't1-rr/2' 0 't1+rr/2' 'vdd' 'ta-rf/2' 'vdd' 'ta+rf/2' 0
+ 'tb-rr/2' 0 'tb+rr/2' 'vdd' 'tc-rf/2' 'vdd' 'tc+rf/2' 0
+ 'tdd-rr/2' 0 'tdd+rr/2' 'vdd' 'tee-rf/2' 'vdd' 'tee+rf/2' 0)
vd d 0 pwl(0 0 'td1-rd/2' 0 'td1+rd/2' 'vdd' 'td2-rd/2' 'vdd' 'td2+rd/2' 0)
{{instance}}
cl q 0 'cl'

.control
set num_threads=1
save v(q) v({{clock}}) v(d)
* run and search state lives in the const plot, so it outlasts each transient's own plot
let n = 0
let tend = 0
let tqe = 0
let f1 = 0
let f2 = 0
let tbv = 0
let tdv = 0
let l1 = 0
let l2 = 0
let full = 0
let x = 0
let lo = 0
let hi = 0
let st = 0
let k = 0
let j = 0
let m = 0
let klo = 0
let khi = 0
let width = 0
let dead = 0
let grown = 0
let busy = 0
let pass = 0
let found = 0
{{searches}}
echo "eptick done"
.endc
.end
