strobewave capacitance deck
* ==============================================================================
* capacitance.sp      Input pin charge over two slow toggles
* ==============================================================================

.include "{{MODELCARD}}"
.include "{{NETLIST}}"
.option klu noinit abstol={{ABSTOL}}
.temp {{TEMP}}

* supplies and stimulus
vdd VDD 0 pwl(0 0 {{RAMP}} {{VDD}})
vss VSS 0 0
{{SOURCES}}

* cell under test
{{DUT}}
{{LOADS}}

.control
set numdgt=12

*@point
echo "point {{ID}}"
{{ALTERS}}
tran {{STEP}} {{STOP}} 0 {{STEP}}
let t_stop = time[length(time) - 1]

* threshold crossing of each edge of the pin
meas tran t_rise_first when v({{PIN}})={{LEVEL_RISE}} td={{FIRST_RISE_FROM}} rise=1
meas tran t_fall_first when v({{PIN}})={{LEVEL_FALL}} td={{FIRST_FALL_FROM}} fall=1
meas tran t_rise_second when v({{PIN}})={{LEVEL_RISE}} td={{SECOND_RISE_FROM}} rise=1
meas tran t_fall_second when v({{PIN}})={{LEVEL_FALL}} td={{SECOND_FALL_FROM}} fall=1

* charge into the pin over each edge and its settling
meas tran q_rise_first integ i(v{{PIN}}) from={{FIRST_RISE_FROM}} to={{FIRST_RISE_TO}}
meas tran q_fall_first integ i(v{{PIN}}) from={{FIRST_FALL_FROM}} to={{FIRST_FALL_TO}}
meas tran q_rise_second integ i(v{{PIN}}) from={{SECOND_RISE_FROM}} to={{SECOND_RISE_TO}}
meas tran q_fall_second integ i(v{{PIN}}) from={{SECOND_FALL_FROM}} to={{SECOND_FALL_TO}}

print t_stop
print t_rise_first
print t_fall_first
print t_rise_second
print t_fall_second
print q_rise_first
print q_fall_first
print q_rise_second
print q_fall_second
echo "end {{ID}}"
destroy all
*@end

.endc
.end
