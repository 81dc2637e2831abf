strobewave rest deck
* ==============================================================================
* rest.sp      One state solved at rest from its clocked-in nets
* ==============================================================================

.include "{{MODELCARD}}"
.include "{{NETLIST}}"
.option klu {{TOLERANCES}}
.temp {{TEMP}}

* supplies and the input levels of the state
vdd VDD 0 {{VDD}}
vss VSS 0 0
{{LEVELS}}

* cell and load
{{DUT}}
cload {{OUTPUT}} 0 {{LOAD}}

* every net of the cell, from the run that clocked the state in
{{NODESETS}}

.control
set numdgt=12

* Direct Newton iteration from the nodesets alone. Gmin and source stepping
* are left out, because they start from nets that no nodeset holds and can
* settle in the other stored level, and so is the transient operating point,
* which ends at the state of a pseudo-transient whether or not that is at rest.
optran 1 0 0 0 0 0

*@point
echo "point {{ID}}"
op
{{PRINTS}}
echo "end {{ID}}"
*@end

.endc
.end
