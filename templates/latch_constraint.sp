* {{title}}
.lib {{models}} {{section}}
{{subckt}}
.temp {{temp}}
.param vdd={{vdd}} rg={{gate_ramp}} rd=1e-11 te={{t_edge}}
.param s={{s_far}} h={{h_far}} v0=0 v1={{vdd}} cl={{load}}

* GATE is high from the start, so Q follows D until GATE falls at te
vdd vpwr 0 'vdd'
vgate gate 0 pwl(0 'vdd' 'te-rg/2' 'vdd' 'te+rg/2' 0)
vd d 0 pwl(0 'v0' 'te-s-rd/2' 'v0' 'te-s+rd/2' 'v1' 'te+h-rd/2' 'v1' 'te+h+rd/2' 'v0')
{{instance}}
cl q 0 'cl'

.control
set num_threads=1
save v(q) v(gate) v(d)
* search state lives in the const plot, so it outlasts each transient's own plot
let n = 0
let tend = 0
let tpdq = 0
let limit = 0
let lo = 0
let hi = 0
let k = 0
let ends = 0
let ok = 0
let hok = 0
let st = 0
let pass = 0
let dq = 0
let lsu = 0
let lsulo = 0
let lho = 0
let tm = 0
let bests = 0
let hold = 0
let cok = 0
let npts = 0
let branch = 0
let step = 0
let last = 0
let vary = 0
let fixed = 0
let pred = 0
let w = 0
let tries = 0
let j = 0
let m = 0
let klo = 0
let khi = 0
let width = 0
let dead = 0
let grown = 0
let busy = 0
let wlo = 0
let pok = 0
let whi = 0
let sa = 0
let ha = 0
let sb = 0
let hb = 0
let send = 0
let ds = 0
let dh = 0
let dsp = 0
let dhp = 0
let turn = 0
let cs = 0
let ch = 0
let tcq0 = 0
let vok = 0
let sok = 0
* false-position state of the bisections
let flo = 0
let fhi = 0
let vlo = 0
let vhi = 0
let fv = 0
let fval = 0
let wb = 0
let sx = 0
let bis = 0
let lastp = 0
let ip = 0
let want = 0
let clo = 0
let chi = 0
{{searches}}
echo "eptick done"
.endc
.end
