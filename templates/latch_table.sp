* {{title}}
.lib {{models}} {{section}}
{{subckt}}
.temp {{temp}}
.param vdd={{vdd}} ramp=1e-11 cl=1e-15 t0=0.2e-9 tw=1e-9 ta=2.2e-9 tb=4.2e-9

* GATE: an initialising pulse at t0 with D low, then the measured openings at ta (D high,
* Q rises) and tb (D low again, Q falls). D moves only in the middle of the closed phase,
* since a D edge while GATE is high would pass straight through to Q.
vdd vpwr 0 'vdd'
vin in 0 pwl(0 0 't0-ramp/2' 0 't0+ramp/2' 'vdd' 't0+tw-ramp/2' 'vdd' 't0+tw+ramp/2' 0
+ 'ta-ramp/2' 0 'ta+ramp/2' 'vdd' 'ta+tw-ramp/2' 'vdd' 'ta+tw+ramp/2' 0
+ 'tb-ramp/2' 0 'tb+ramp/2' 'vdd')
vd d 0 pwl(0 0 'ta-tw/2-10p' 0 'ta-tw/2' 'vdd' 'tb-tw/2-10p' 'vdd' 'tb-tw/2' 0)
{{sides}}
{{instance}}
cl out 0 'cl'

.control
set num_threads=1
save v(out) v(in)
{{points}}
echo "eptick done"
.endc
.end
