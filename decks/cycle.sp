strobewave cycle deck
* ==============================================================================
* cycle.sp      Supply charge of whole clock cycles
* ==============================================================================

.include "{{MODELCARD}}"
.include "{{NETLIST}}"
.option klu noinit abstol={{ABSTOL}}
.temp {{TEMP}}

* supplies and stimulus
vdd VDD 0 pwl(0 0 {{RAMP}} {{VDD}})
vss VSS 0 0
{{SOURCES}}

* cell and loads
{{DUT}}
{{LOADS}}

.control
set numdgt=12

*@point
echo "point {{ID}}"
{{ALTERS}}
tran {{STEP}} {{STOP}} 0 {{STEP}}
let t_stop = time[length(time) - 1]
meas tran q_vdd integ i(vdd) from={{START}} to={{STOP}}

* output levels before each edge and at the end
{{LEVELS}}
print t_stop
print q_vdd
{{PRINTS}}
echo "end {{ID}}"
destroy all
*@end

.endc
.end
