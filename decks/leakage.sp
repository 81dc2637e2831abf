strobewave leakage deck
* ==============================================================================
* leakage.sp      One state clocked in and held, with every net at its end
* ==============================================================================

.include "{{MODELCARD}}"
.include "{{NETLIST}}"
.option klu noinit abstol={{ABSTOL}}{{OPTIONS}}
.temp {{TEMP}}

* supplies and stimulus; the supply is held from the start, since a hold that
* ramped it up ran about 100 times slower (SDFHx1 at tt: 106 s for the first
* 60 ns against 1.09 s) for a cause not found
vdd VDD 0 {{VDD}}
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
let last = length(time) - 1
{{PRINTS}}
print t_stop
echo "end {{ID}}"
destroy all
*@end

.endc
.end
