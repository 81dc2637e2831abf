strobewave quiet deck
* ==============================================================================
* quiet.sp      Supply charge of input edges that hold the outputs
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
meas tran t_in when v({{PIN}})={{LEVEL}} {{DIR}}=LAST

* supply charge over the edge window and over an equal tail after it
meas tran q_vdd integ i(vdd) from={{WINDOW}} to={{END}}
meas tran q_tail integ i(vdd) from={{END}} to={{STOP}}

* outputs held from the edge to the end
{{HOLDS}}
print t_stop
print t_in
print q_vdd
print q_tail
{{PRINTS}}
echo "end {{ID}}"
destroy all
*@end

.endc
.end
