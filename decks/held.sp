strobewave held deck
* ==============================================================================
* held.sp      One state held with static inputs from given nets
* ==============================================================================

.include "{{MODELCARD}}"
.include "{{NETLIST}}"
.option klu noinit abstol={{ABSTOL}}
.temp {{TEMP}}

* supplies and the input levels of the state
vdd VDD 0 {{VDD}}
vss VSS 0 0
{{LEVELS}}

* cell and load
{{DUT}}
cload {{OUTPUT}} 0 {{LOAD}}

* every net of the cell starts at the given voltage; without uic the device
* nodes are solved around them before the hold
{{INITIAL}}

.control
set numdgt=12

*@point
echo "point {{ID}}"
tran {{STEP}} {{STOP}} 0 {{MAX_STEP}}
let t_stop = time[length(time) - 1]
{{MEASURES}}
let last = length(time) - 1
{{PRINTS}}
print t_stop
echo "end {{ID}}"
*@end

.endc
.end
