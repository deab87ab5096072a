* {{title}}
.lib {{models}} {{section}}
{{subckt}}
.temp {{temp}}

* each input rises and falls in a segment of its own, the others held where its arcs
* switch the output
vdd vpwr 0 {{vdd}}
{{sources}}
{{instance}}
{{loads}}

.control
set num_threads=1
tran {{t_step}} {{t_stop}}
{{measures}}
echo "eptick done"
.endc
.end
