strobewave constraint deck
* ==============================================================================
* constraint.sp      One round of pushout probes of constraint tables
* ==============================================================================

.include "/opt/pdk/asap7/models/ngspice/7nm_TT.pm"
.include "../../netlist/SDFHx1_ASAP7_75t_R.sp"
.option klu noinit
.temp 25

* supplies and stimulus
vdd VDD 0 0.7
vss VSS 0 0
vCLK CLK 0 pwl(0 0 1e-12 0)
vD D 0 pwl(0 0 1e-12 0)
vSI SI 0 pwl(0 0 1e-12 0)
vSE SE 0 pwl(0 0 1e-12 0)

* cell and load
xdut VSS VDD CLK SE D SI QN SDFHx1_ASAP7_75t_R
cload QN 0 7.2e-16

.control
set numdgt=12

echo "point p0"
alter @vCLK[pwl] = [ 0 0 1e-11 0 1.0375e-11 0.021 1.0625e-11 0.07 1.084375e-11 0.1111208 1.109375e-11 0.1548897 1.134375e-11 0.1955618 1.159375e-11 0.2334591 1.184375e-11 0.26887 1.2125e-11 0.3060561 1.26875e-11 0.3732421 1.3e-11 0.407071 1.33125e-11 0.4388048 1.4e-11 0.5025181 1.475e-11 0.5645885 1.5625e-11 0.63 1.621875e-11 0.6712881 1.665625e-11 0.7 1.06819440476e-10 0.7 1.07194440476e-10 0.679 1.07444440476e-10 0.63 1.07663190476e-10 0.5888792 1.07913190476e-10 0.5451103 1.08163190476e-10 0.5044382 1.08413190476e-10 0.4665409 1.08663190476e-10 0.43113 1.08944440476e-10 0.3939439 1.09506940476e-10 0.3267579 1.09819440476e-10 0.292929 1.10131940476e-10 0.2611952 1.10819440476e-10 0.1974819 1.11569440476e-10 0.1354115 1.12444440476e-10 0.07 1.13038190476e-10 0.0287119 1.13475690476e-10 0 2.03638880952e-10 0 2.06638880952e-10 0.021 2.08638880952e-10 0.07 2.10388880952e-10 0.1111208 2.12388880952e-10 0.1548897 2.14388880952e-10 0.1955618 2.16388880952e-10 0.2334591 2.18388880952e-10 0.26887 2.20638880952e-10 0.3060561 2.25138880952e-10 0.3732421 2.27638880952e-10 0.407071 2.30138880952e-10 0.4388048 2.35638880952e-10 0.5025181 2.41638880952e-10 0.5645885 2.48638880952e-10 0.63 2.53388880952e-10 0.6712881 2.56888880952e-10 0.7 ]
alter @vD[pwl] = [ 0 0.7 ]
alter @vSI[pwl] = [ 0 0.7 1.06819440476e-10 0.7 1.07194440476e-10 0.679 1.07444440476e-10 0.63 1.07663190476e-10 0.5888792 1.07913190476e-10 0.5451103 1.08163190476e-10 0.5044382 1.08413190476e-10 0.4665409 1.08663190476e-10 0.43113 1.08944440476e-10 0.3939439 1.09506940476e-10 0.3267579 1.09819440476e-10 0.292929 1.10131940476e-10 0.2611952 1.10819440476e-10 0.1974819 1.11569440476e-10 0.1354115 1.12444440476e-10 0.07 1.13038190476e-10 0.0287119 1.13475690476e-10 0 ]
alter @vSE[pwl] = [ 0 0.7 ]
tran 1.25e-12 5.84234927917e-10 0 1.25e-12
let t_stop = time[length(time) - 1]
meas tran t_related when v(CLK)=0.35 rise=LAST
meas tran t_constrained when v(SI)=0.35 fall=LAST
meas tran t_first when v(QN)=0.35 cross=1 from=2.03638880952e-10
meas tran t_last when v(QN)=0.35 cross=LAST from=2.03638880952e-10
meas tran v_min min v(QN) from=2.03638880952e-10 to=5.84234927917e-10
meas tran v_max max v(QN) from=2.03638880952e-10 to=5.84234927917e-10
let v_end = v(QN)[length(time) - 1]
print t_stop
print t_related
print t_constrained
print t_first
print t_last
print v_min
print v_max
print v_end
echo "end p0"
destroy all
echo "point p1"
alter @vCLK[pwl] = [ 0 0 1e-11 0 1.0375e-11 0.021 1.0625e-11 0.07 1.084375e-11 0.1111208 1.109375e-11 0.1548897 1.134375e-11 0.1955618 1.159375e-11 0.2334591 1.184375e-11 0.26887 1.2125e-11 0.3060561 1.26875e-11 0.3732421 1.3e-11 0.407071 1.33125e-11 0.4388048 1.4e-11 0.5025181 1.475e-11 0.5645885 1.5625e-11 0.63 1.621875e-11 0.6712881 1.665625e-11 0.7 1.06819440476e-10 0.7 1.07194440476e-10 0.679 1.07444440476e-10 0.63 1.07663190476e-10 0.5888792 1.07913190476e-10 0.5451103 1.08163190476e-10 0.5044382 1.08413190476e-10 0.4665409 1.08663190476e-10 0.43113 1.08944440476e-10 0.3939439 1.09506940476e-10 0.3267579 1.09819440476e-10 0.292929 1.10131940476e-10 0.2611952 1.10819440476e-10 0.1974819 1.11569440476e-10 0.1354115 1.12444440476e-10 0.07 1.13038190476e-10 0.0287119 1.13475690476e-10 0 2.03638880952e-10 0 2.06638880952e-10 0.021 2.08638880952e-10 0.07 2.10388880952e-10 0.1111208 2.12388880952e-10 0.1548897 2.14388880952e-10 0.1955618 2.16388880952e-10 0.2334591 2.18388880952e-10 0.26887 2.20638880952e-10 0.3060561 2.25138880952e-10 0.3732421 2.27638880952e-10 0.407071 2.30138880952e-10 0.4388048 2.35638880952e-10 0.5025181 2.41638880952e-10 0.5645885 2.48638880952e-10 0.63 2.53388880952e-10 0.6712881 2.56888880952e-10 0.7 ]
alter @vD[pwl] = [ 0 0.7 ]
alter @vSI[pwl] = [ 0 0 1.06819440476e-10 0 1.07194440476e-10 0.021 1.07444440476e-10 0.07 1.07663190476e-10 0.1111208 1.07913190476e-10 0.1548897 1.08163190476e-10 0.1955618 1.08413190476e-10 0.2334591 1.08663190476e-10 0.26887 1.08944440476e-10 0.3060561 1.09506940476e-10 0.3732421 1.09819440476e-10 0.407071 1.10131940476e-10 0.4388048 1.10819440476e-10 0.5025181 1.11569440476e-10 0.5645885 1.12444440476e-10 0.63 1.13038190476e-10 0.6712881 1.13475690476e-10 0.7 ]
alter @vSE[pwl] = [ 0 0.7 ]
tran 1.25e-12 5.84234927917e-10 0 1.25e-12
let t_stop = time[length(time) - 1]
meas tran t_related when v(CLK)=0.35 rise=LAST
meas tran t_constrained when v(SI)=0.35 rise=LAST
meas tran t_first when v(QN)=0.35 cross=1 from=2.03638880952e-10
meas tran t_last when v(QN)=0.35 cross=LAST from=2.03638880952e-10
meas tran v_min min v(QN) from=2.03638880952e-10 to=5.84234927917e-10
meas tran v_max max v(QN) from=2.03638880952e-10 to=5.84234927917e-10
let v_end = v(QN)[length(time) - 1]
print t_stop
print t_related
print t_constrained
print t_first
print t_last
print v_min
print v_max
print v_end
echo "end p1"
destroy all
echo "point p2"
alter @vCLK[pwl] = [ 0 0 1e-11 0 1.0375e-11 0.021 1.0625e-11 0.07 1.084375e-11 0.1111208 1.109375e-11 0.1548897 1.134375e-11 0.1955618 1.159375e-11 0.2334591 1.184375e-11 0.26887 1.2125e-11 0.3060561 1.26875e-11 0.3732421 1.3e-11 0.407071 1.33125e-11 0.4388048 1.4e-11 0.5025181 1.475e-11 0.5645885 1.5625e-11 0.63 1.621875e-11 0.6712881 1.665625e-11 0.7 1.06819440476e-10 0.7 1.07194440476e-10 0.679 1.07444440476e-10 0.63 1.07663190476e-10 0.5888792 1.07913190476e-10 0.5451103 1.08163190476e-10 0.5044382 1.08413190476e-10 0.4665409 1.08663190476e-10 0.43113 1.08944440476e-10 0.3939439 1.09506940476e-10 0.3267579 1.09819440476e-10 0.292929 1.10131940476e-10 0.2611952 1.10819440476e-10 0.1974819 1.11569440476e-10 0.1354115 1.12444440476e-10 0.07 1.13038190476e-10 0.0287119 1.13475690476e-10 0 2.03638880952e-10 0 2.09638880952e-10 0.021 2.13638880952e-10 0.07 2.17138880952e-10 0.1111208 2.21138880952e-10 0.1548897 2.25138880952e-10 0.1955618 2.29138880952e-10 0.2334591 2.33138880952e-10 0.26887 2.37638880952e-10 0.3060561 2.46638880952e-10 0.3732421 2.51638880952e-10 0.407071 2.56638880952e-10 0.4388048 2.67638880952e-10 0.5025181 2.79638880952e-10 0.5645885 2.93638880952e-10 0.63 3.03138880952e-10 0.6712881 3.10138880952e-10 0.7 ]
alter @vD[pwl] = [ 0 0.7 ]
alter @vSI[pwl] = [ 0 0.7 1.06819440476e-10 0.7 1.07194440476e-10 0.679 1.07444440476e-10 0.63 1.07663190476e-10 0.5888792 1.07913190476e-10 0.5451103 1.08163190476e-10 0.5044382 1.08413190476e-10 0.4665409 1.08663190476e-10 0.43113 1.08944440476e-10 0.3939439 1.09506940476e-10 0.3267579 1.09819440476e-10 0.292929 1.10131940476e-10 0.2611952 1.10819440476e-10 0.1974819 1.11569440476e-10 0.1354115 1.12444440476e-10 0.07 1.13038190476e-10 0.0287119 1.13475690476e-10 0 ]
alter @vSE[pwl] = [ 0 0.7 ]
tran 1.25e-12 6.04178212976e-10 0 1.25e-12
let t_stop = time[length(time) - 1]
meas tran t_related when v(CLK)=0.35 rise=LAST
meas tran t_constrained when v(SI)=0.35 fall=LAST
meas tran t_first when v(QN)=0.35 cross=1 from=2.03638880952e-10
meas tran t_last when v(QN)=0.35 cross=LAST from=2.03638880952e-10
meas tran v_min min v(QN) from=2.03638880952e-10 to=6.04178212976e-10
meas tran v_max max v(QN) from=2.03638880952e-10 to=6.04178212976e-10
let v_end = v(QN)[length(time) - 1]
print t_stop
print t_related
print t_constrained
print t_first
print t_last
print v_min
print v_max
print v_end
echo "end p2"
destroy all
echo "point p3"
alter @vCLK[pwl] = [ 0 0 1e-11 0 1.0375e-11 0.021 1.0625e-11 0.07 1.084375e-11 0.1111208 1.109375e-11 0.1548897 1.134375e-11 0.1955618 1.159375e-11 0.2334591 1.184375e-11 0.26887 1.2125e-11 0.3060561 1.26875e-11 0.3732421 1.3e-11 0.407071 1.33125e-11 0.4388048 1.4e-11 0.5025181 1.475e-11 0.5645885 1.5625e-11 0.63 1.621875e-11 0.6712881 1.665625e-11 0.7 1.06819440476e-10 0.7 1.07194440476e-10 0.679 1.07444440476e-10 0.63 1.07663190476e-10 0.5888792 1.07913190476e-10 0.5451103 1.08163190476e-10 0.5044382 1.08413190476e-10 0.4665409 1.08663190476e-10 0.43113 1.08944440476e-10 0.3939439 1.09506940476e-10 0.3267579 1.09819440476e-10 0.292929 1.10131940476e-10 0.2611952 1.10819440476e-10 0.1974819 1.11569440476e-10 0.1354115 1.12444440476e-10 0.07 1.13038190476e-10 0.0287119 1.13475690476e-10 0 2.03638880952e-10 0 2.09638880952e-10 0.021 2.13638880952e-10 0.07 2.17138880952e-10 0.1111208 2.21138880952e-10 0.1548897 2.25138880952e-10 0.1955618 2.29138880952e-10 0.2334591 2.33138880952e-10 0.26887 2.37638880952e-10 0.3060561 2.46638880952e-10 0.3732421 2.51638880952e-10 0.407071 2.56638880952e-10 0.4388048 2.67638880952e-10 0.5025181 2.79638880952e-10 0.5645885 2.93638880952e-10 0.63 3.03138880952e-10 0.6712881 3.10138880952e-10 0.7 ]
alter @vD[pwl] = [ 0 0.7 ]
alter @vSI[pwl] = [ 0 0 1.06819440476e-10 0 1.07194440476e-10 0.021 1.07444440476e-10 0.07 1.07663190476e-10 0.1111208 1.07913190476e-10 0.1548897 1.08163190476e-10 0.1955618 1.08413190476e-10 0.2334591 1.08663190476e-10 0.26887 1.08944440476e-10 0.3060561 1.09506940476e-10 0.3732421 1.09819440476e-10 0.407071 1.10131940476e-10 0.4388048 1.10819440476e-10 0.5025181 1.11569440476e-10 0.5645885 1.12444440476e-10 0.63 1.13038190476e-10 0.6712881 1.13475690476e-10 0.7 ]
alter @vSE[pwl] = [ 0 0.7 ]
tran 1.25e-12 6.04178212976e-10 0 1.25e-12
let t_stop = time[length(time) - 1]
meas tran t_related when v(CLK)=0.35 rise=LAST
meas tran t_constrained when v(SI)=0.35 rise=LAST
meas tran t_first when v(QN)=0.35 cross=1 from=2.03638880952e-10
meas tran t_last when v(QN)=0.35 cross=LAST from=2.03638880952e-10
meas tran v_min min v(QN) from=2.03638880952e-10 to=6.04178212976e-10
meas tran v_max max v(QN) from=2.03638880952e-10 to=6.04178212976e-10
let v_end = v(QN)[length(time) - 1]
print t_stop
print t_related
print t_constrained
print t_first
print t_last
print v_min
print v_max
print v_end
echo "end p3"
destroy all
.endc
.end
