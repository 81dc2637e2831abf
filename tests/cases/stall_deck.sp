strobewave stall deck
* ==============================================================================
* stall_deck.sp      A node that runs away, so that ngspice stops the transient
* ==============================================================================

.option klu noinit

* a pulse of current lifts x past the point where the exponential source
* outruns the resistor, and v(x) then grows without bound in finite time
r1 x 0 1k
c1 x 0 1p
b1 0 x i = 1e-6 * exp(50 * v(x))
i1 0 x pwl(0 0 1e-9 0 1.1e-9 0)

.control
set numdgt=12

*@point
echo "point {{ID}}"
alter @i1[pwl] = [ 0 0 1e-9 0 1.1e-9 {{KICK}} ]
tran 1e-12 3e-9
let x_end = v(x)[length(time) - 1]
print x_end
echo "end {{ID}}"
destroy all
*@end

.endc
.end
