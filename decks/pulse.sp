strobewave pulse deck
* ==============================================================================
* pulse.sp      Clock pulses of trial widths, output level after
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

* threshold times of the pulse's two edges
meas tran t_up when v({{CLOCK}})={{CLOCK_RISE_LEVEL}} rise=LAST
meas tran t_down when v({{CLOCK}})={{CLOCK_FALL_LEVEL}} fall=LAST
meas tran v_start find v({{OUTPUT}}) at={{WINDOW}}

* half-swing crossings after the pulse began, counted over the time points so
* that a count is printed even where the output never moves
let above = v({{OUTPUT}}) gt {{OUTPUT_LEVEL}}
let later = time ge {{WINDOW}}
let n_last = length(time) - 1
let flips = abs(above[1,n_last] - above[0,n_last - 1]) * later[1,n_last]
let n_cross = mean(flips) * n_last
let v_end = v({{OUTPUT}})[n_last]
print t_stop
print t_up
print t_down
print v_start
print n_cross
print v_end
echo "end {{ID}}"
destroy all
*@end

.endc
.end
