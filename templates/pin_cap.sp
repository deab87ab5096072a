* {{title}}
.lib {{models}} {{section}}
{{subckt}}
.temp {{temp}}

* each input rises and falls in its own window while the others stand still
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
