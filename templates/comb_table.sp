* {{title}}
.lib {{models}} {{section}}
{{subckt}}
.temp {{temp}}
.param vdd={{vdd}} ramp=1e-11 cl=1e-15 ta=1e-9 tb=2e-9

vdd vpwr 0 'vdd'
vin in 0 pwl(0 {{v0}} 'ta-ramp/2' {{v0}} 'ta+ramp/2' {{v1}} 'tb-ramp/2' {{v1}} 'tb+ramp/2' {{v0}})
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
