strobewave leakage deck
* ==============================================================================
* leakage.sp      Supply currents of each state, clocked in and held
* ==============================================================================

.include "{{MODELCARD}}"
.include "{{NETLIST}}"
.option klu noinit abstol={{ABSTOL}}{{OPTIONS}}
.temp {{TEMP}}

* supplies and stimulus
vdd VDD 0 pwl(0 0 {{RAMP}} {{VDD}})
vss VSS 0 0
{{SOURCES}}

* cell and load
{{DUT}}
cload {{OUTPUT}} 0 {{LOAD}}

.control
set numdgt=12

*@point
echo "point {{ID}}"
{{ALTERS}}
tran {{STEP}} {{STOP}} 0 {{MAX_STEP}}
let t_stop = time[length(time) - 1]
{{MEASURES}}
let v_end = v({{OUTPUT}})[length(time) - 1]
print t_stop
{{PRINTS}}
print v_end
echo "end {{ID}}"
destroy all
*@end

.endc
.end
