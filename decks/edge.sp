strobewave edge deck
* ==============================================================================
* edge.sp      Output edge of one arc over slew and load points
* ==============================================================================

.include "{{MODELCARD}}"
.include "{{NETLIST}}"
.option klu noinit abstol={{ABSTOL}}
.temp {{TEMP}}

* supplies and stimulus
vdd VDD 0 pwl(0 0 {{RAMP}} {{VDD}})
vss VSS 0 0
{{SOURCES}}

* cell and load
{{DUT}}
cload {{OUTPUT}} 0 1f

.control
set numdgt=12

*@point
echo "point {{ID}}"
alter @cload[capacitance] = {{LOAD}}
{{ALTERS}}
tran {{STEP}} {{STOP}} 0 {{STEP}}
let t_stop = time[length(time) - 1]
let c_load = @cload[capacitance]
meas tran t_in when v({{RELATED}})={{INPUT_LEVEL}} {{INPUT_DIR}}=LAST
{{CROSSINGS}}
meas tran q_vdd integ i(vdd) from={{WINDOW}} to={{STOP}}
let v_end = v({{OUTPUT}})[length(time) - 1]
print t_stop
print c_load
print t_in
{{PRINTS}}
print q_vdd
print v_end
echo "end {{ID}}"
destroy all
*@end

.endc
.end
