strobewave constraint deck
* ==============================================================================
* constraint.sp      One round of pushout probes of constraint tables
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
cload {{OUTPUT}} 0 {{LOAD}}

.control
set numdgt=12

*@point
echo "point {{ID}}"
{{ALTERS}}
tran {{STEP}} {{STOP}} 0 {{STEP}}
let t_stop = time[length(time) - 1]
meas tran t_related when v({{RELATED}})={{RELATED_LEVEL}} {{RELATED_DIR}}=LAST
meas tran t_constrained when v({{CONSTRAINED}})={{CONSTRAINED_LEVEL}} {{CONSTRAINED_DIR}}=LAST
meas tran t_first when v({{OUTPUT}})={{OUTPUT_LEVEL}} cross=1 from={{WINDOW}}
meas tran t_last when v({{OUTPUT}})={{OUTPUT_LEVEL}} cross=LAST from={{WINDOW}}
meas tran v_min min v({{OUTPUT}}) from={{WINDOW}} to={{STOP}}
meas tran v_max max v({{OUTPUT}}) from={{WINDOW}} to={{STOP}}
let v_end = v({{OUTPUT}})[length(time) - 1]
print t_stop
print t_related
print t_constrained
print t_first
print t_last
print v_min
print v_max
print v_end
echo "end {{ID}}"
destroy all
*@end

.endc
.end
