* {{title}}
.lib {{models}} {{section}}
{{subckt}}
.temp {{temp}}
.param vdd={{vdd}} rc={{clock_ramp}} rd=1e-11 t1={{t_init}} t2={{t_fall}} te={{t_edge}}
.param s={{s_far}} h={{h_far}} v0=0 v1={{vdd}} cl={{load}}

vdd vpwr 0 'vdd'
vclk clk 0 pwl(0 0 't1-rc/2' 0 't1+rc/2' 'vdd' 't2-rc/2' 'vdd' 't2+rc/2' 0 'te-rc/2' 0 'te+rc/2' 'vdd')
vd d 0 pwl(0 'v0' 'te-s-rd/2' 'v0' 'te-s+rd/2' 'v1' 'te+h-rd/2' 'v1' 'te+h+rd/2' 'v0')
{{instance}}
cl q 0 'cl'

.control
set num_threads=1
save v(q) v(clk) v(d)
* search state lives in the const plot, so it outlasts each transient's own plot
let n = 0
let tend = 0
let tcq0 = 0
let lo = 0
let hi = 0
let k = 0
let ends = 0
let ok = 0
let st = 0
let tm = 0
let ga = 0
let gb = 0
let gx1 = 0
let gx2 = 0
let gf1 = 0
let gf2 = 0
let gu = 0
let gf = 0
let best = 0
let bests = 0
let bestd = 0
let limit = 0
let hok = 0
let pass = 0
let fa = 0
let fb = 0
let mode = 0
let p1 = 0
let p2 = 0
let p3 = 0
let q1 = 0
let q2 = 0
let q3 = 0
let den = 0
let pu = 0
let floor = 0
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
let vok = 0
let cs = 0
let ch = 0
let gs = vector(32)*0
let gg = vector(32)*0
let fok = 0
let np = 0
let fx = 0
let fx2 = 0
let fx3 = 0
let fx4 = 0
let fy = 0
let fxy = 0
let fx2y = 0
let xlo = 0
let xhi = 0
let fs = 0
let fg = 0
let x = 0
let y = 0
let c0 = 0
let c1 = 0
let c2 = 0
let setup = 0
let tcqv = 0
let pm = 0
let nf = 0
let sc = 0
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
