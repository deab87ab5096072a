* {{title}}
.lib {{models}} {{section}}
{{subckts}}
.temp {{temp}}
* tc is the period, tn the nonoverlap and sk the shift of the capturing clock's edges; each
* run of the control block sets all three
.param vdd={{vdd}} tc={{period}} tn={{nonoverlap}} sk=0

vdd vpwr 0 'vdd'
{{sources}}
{{instances}}
{{wires}}
{{initial}}

.control
set num_threads=1
save {{saves}}
* run and search state lives in the const plot, so it outlasts each transient's own plot
let n = 0
let tend = 0
let tcv = 0
let tnv = 0
let skv = 0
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
let ends = 0
let tries = 0
let pass = 0
let found = 0
{{runs}}
echo "eptick done"
.endc
.end
