* {{title}}
.lib {{models}} {{section}}
{{subckts}}
.temp {{temp}}

vdd vpwr 0 {{vdd}}
{{stages}}
{{wires}}
* start: net 0 low and every other net at the level its driver's input gives, so only the
* stage that closes the ring starts against its input
.ic {{initial}}

.control
set num_threads=1
* the retry after a collapsed transient keeps its end time in tend, which must exist in the
* const plot before the first tran, or the tran plot cannot see it
let tend = 0
tran {{t_step}} {{t_stop}}
{{measures}}
echo "eptick done"
.endc
.end
