strobewave edge deck
* ==============================================================================
* edge.sp      Output edge of one arc over slew and load points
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
cload QN 0 1f

.control
set numdgt=12

echo "point fall_0_0"
alter @cload[capacitance] = 7.2e-16
alter @vCLK[pwl] = [ 0 0 1e-11 0 1.0375e-11 0.021 1.0625e-11 0.07 1.084375e-11 0.1111208 1.109375e-11 0.1548897 1.134375e-11 0.1955618 1.159375e-11 0.2334591 1.184375e-11 0.26887 1.2125e-11 0.3060561 1.26875e-11 0.3732421 1.3e-11 0.407071 1.33125e-11 0.4388048 1.4e-11 0.5025181 1.475e-11 0.5645885 1.5625e-11 0.63 1.621875e-11 0.6712881 1.665625e-11 0.7 5.1665625e-10 0.7 5.1703125e-10 0.679 5.1728125e-10 0.63 5.175e-10 0.5888792 5.1775e-10 0.5451103 5.18e-10 0.5044382 5.1825e-10 0.4665409 5.185e-10 0.43113 5.1878125e-10 0.3939439 5.1934375e-10 0.3267579 5.1965625e-10 0.292929 5.1996875e-10 0.2611952 5.2065625e-10 0.1974819 5.2140625e-10 0.1354115 5.2228125e-10 0.07 5.22875e-10 0.0287119 5.233125e-10 0 1.0233125e-09 0 1.0236875e-09 0.021 1.0239375e-09 0.07 1.02415625e-09 0.1111208 1.02440625e-09 0.1548897 1.02465625e-09 0.1955618 1.02490625e-09 0.2334591 1.02515625e-09 0.26887 1.0254375e-09 0.3060561 1.026e-09 0.3732421 1.0263125e-09 0.407071 1.026625e-09 0.4388048 1.0273125e-09 0.5025181 1.0280625e-09 0.5645885 1.0289375e-09 0.63 1.02953125e-09 0.6712881 1.02996875e-09 0.7 ]
alter @vD[pwl] = [ 0 0 5.1665625e-10 0 5.1703125e-10 0.021 5.1728125e-10 0.07 5.175e-10 0.1111208 5.1775e-10 0.1548897 5.18e-10 0.1955618 5.1825e-10 0.2334591 5.185e-10 0.26887 5.1878125e-10 0.3060561 5.1934375e-10 0.3732421 5.1965625e-10 0.407071 5.1996875e-10 0.4388048 5.2065625e-10 0.5025181 5.2140625e-10 0.5645885 5.2228125e-10 0.63 5.22875e-10 0.6712881 5.233125e-10 0.7 ]
alter @vSI[pwl] = [ 0 0 ]
alter @vSE[pwl] = [ 0 0 ]
tran 6.25e-13 1.52996875e-09 0 6.25e-13
let t_stop = time[length(time) - 1]
let c_load = @cload[capacitance]
meas tran t_in when v(CLK)=0.35 rise=LAST
meas tran x00 when v(QN)=0.021 fall=LAST from=1.0233125e-09
meas tran x01 when v(QN)=0.07 fall=LAST from=1.0233125e-09
meas tran x02 when v(QN)=0.1111208 fall=LAST from=1.0233125e-09
meas tran x03 when v(QN)=0.1548897 fall=LAST from=1.0233125e-09
meas tran x04 when v(QN)=0.1955618 fall=LAST from=1.0233125e-09
meas tran x05 when v(QN)=0.2334591 fall=LAST from=1.0233125e-09
meas tran x06 when v(QN)=0.26887 fall=LAST from=1.0233125e-09
meas tran x07 when v(QN)=0.3060561 fall=LAST from=1.0233125e-09
meas tran x08 when v(QN)=0.35 fall=LAST from=1.0233125e-09
meas tran x09 when v(QN)=0.3732421 fall=LAST from=1.0233125e-09
meas tran x10 when v(QN)=0.407071 fall=LAST from=1.0233125e-09
meas tran x11 when v(QN)=0.4388048 fall=LAST from=1.0233125e-09
meas tran x12 when v(QN)=0.5025181 fall=LAST from=1.0233125e-09
meas tran x13 when v(QN)=0.5645885 fall=LAST from=1.0233125e-09
meas tran x14 when v(QN)=0.63 fall=LAST from=1.0233125e-09
meas tran x15 when v(QN)=0.6712881 fall=LAST from=1.0233125e-09
meas tran q_vdd integ i(vdd) from=1.0233125e-09 to=1.52996875e-09
let v_end = v(QN)[length(time) - 1]
print t_stop
print c_load
print t_in
print x00
print x01
print x02
print x03
print x04
print x05
print x06
print x07
print x08
print x09
print x10
print x11
print x12
print x13
print x14
print x15
print q_vdd
print v_end
echo "end fall_0_0"
destroy all
echo "point fall_0_1"
alter @cload[capacitance] = 4.608e-14
alter @vCLK[pwl] = [ 0 0 1e-11 0 1.0375e-11 0.021 1.0625e-11 0.07 1.084375e-11 0.1111208 1.109375e-11 0.1548897 1.134375e-11 0.1955618 1.159375e-11 0.2334591 1.184375e-11 0.26887 1.2125e-11 0.3060561 1.26875e-11 0.3732421 1.3e-11 0.407071 1.33125e-11 0.4388048 1.4e-11 0.5025181 1.475e-11 0.5645885 1.5625e-11 0.63 1.621875e-11 0.6712881 1.665625e-11 0.7 5.1665625e-10 0.7 5.1703125e-10 0.679 5.1728125e-10 0.63 5.175e-10 0.5888792 5.1775e-10 0.5451103 5.18e-10 0.5044382 5.1825e-10 0.4665409 5.185e-10 0.43113 5.1878125e-10 0.3939439 5.1934375e-10 0.3267579 5.1965625e-10 0.292929 5.1996875e-10 0.2611952 5.2065625e-10 0.1974819 5.2140625e-10 0.1354115 5.2228125e-10 0.07 5.22875e-10 0.0287119 5.233125e-10 0 1.0233125e-09 0 1.0236875e-09 0.021 1.0239375e-09 0.07 1.02415625e-09 0.1111208 1.02440625e-09 0.1548897 1.02465625e-09 0.1955618 1.02490625e-09 0.2334591 1.02515625e-09 0.26887 1.0254375e-09 0.3060561 1.026e-09 0.3732421 1.0263125e-09 0.407071 1.026625e-09 0.4388048 1.0273125e-09 0.5025181 1.0280625e-09 0.5645885 1.0289375e-09 0.63 1.02953125e-09 0.6712881 1.02996875e-09 0.7 ]
alter @vD[pwl] = [ 0 0 5.1665625e-10 0 5.1703125e-10 0.021 5.1728125e-10 0.07 5.175e-10 0.1111208 5.1775e-10 0.1548897 5.18e-10 0.1955618 5.1825e-10 0.2334591 5.185e-10 0.26887 5.1878125e-10 0.3060561 5.1934375e-10 0.3732421 5.1965625e-10 0.407071 5.1996875e-10 0.4388048 5.2065625e-10 0.5025181 5.2140625e-10 0.5645885 5.2228125e-10 0.63 5.22875e-10 0.6712881 5.233125e-10 0.7 ]
alter @vSI[pwl] = [ 0 0 ]
alter @vSE[pwl] = [ 0 0 ]
tran 6.25e-13 1.52996875e-09 0 6.25e-13
let t_stop = time[length(time) - 1]
let c_load = @cload[capacitance]
meas tran t_in when v(CLK)=0.35 rise=LAST
meas tran x00 when v(QN)=0.021 fall=LAST from=1.0233125e-09
meas tran x01 when v(QN)=0.07 fall=LAST from=1.0233125e-09
meas tran x02 when v(QN)=0.1111208 fall=LAST from=1.0233125e-09
meas tran x03 when v(QN)=0.1548897 fall=LAST from=1.0233125e-09
meas tran x04 when v(QN)=0.1955618 fall=LAST from=1.0233125e-09
meas tran x05 when v(QN)=0.2334591 fall=LAST from=1.0233125e-09
meas tran x06 when v(QN)=0.26887 fall=LAST from=1.0233125e-09
meas tran x07 when v(QN)=0.3060561 fall=LAST from=1.0233125e-09
meas tran x08 when v(QN)=0.35 fall=LAST from=1.0233125e-09
meas tran x09 when v(QN)=0.3732421 fall=LAST from=1.0233125e-09
meas tran x10 when v(QN)=0.407071 fall=LAST from=1.0233125e-09
meas tran x11 when v(QN)=0.4388048 fall=LAST from=1.0233125e-09
meas tran x12 when v(QN)=0.5025181 fall=LAST from=1.0233125e-09
meas tran x13 when v(QN)=0.5645885 fall=LAST from=1.0233125e-09
meas tran x14 when v(QN)=0.63 fall=LAST from=1.0233125e-09
meas tran x15 when v(QN)=0.6712881 fall=LAST from=1.0233125e-09
meas tran q_vdd integ i(vdd) from=1.0233125e-09 to=1.52996875e-09
let v_end = v(QN)[length(time) - 1]
print t_stop
print c_load
print t_in
print x00
print x01
print x02
print x03
print x04
print x05
print x06
print x07
print x08
print x09
print x10
print x11
print x12
print x13
print x14
print x15
print q_vdd
print v_end
echo "end fall_0_1"
destroy all
.endc
.end
