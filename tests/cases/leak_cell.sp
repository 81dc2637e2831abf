* ==============================================================================
* leak_cell.sp      A two-stage cell for the net reader: an inverter whose
*                   output runs through a parasitic subcircuit to a second
*                   inverter, which drives the port OUT
* ==============================================================================

.subckt leak_cell VSS VDD A OUT
NM0 mid A VSS VSS nmos_rvt l=2e-08 nfin=2
NM1 mid A VDD VDD pmos_rvt l=2e-08 nfin=2
x_par mid gate VSS par_net
NM2 OUT gate VSS VSS nmos_rvt l=2e-08 nfin=2
NM3 OUT gate VDD VDD pmos_rvt l=2e-08 nfin=2
.ends

.subckt par_net a b gnd
r1 a n%1 1e-05
r2 n%1 b 12.5
c1 n%1 gnd 0.01f
.ends
