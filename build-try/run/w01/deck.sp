strobewave edge deck
* ==============================================================================
* edge.sp      Output edge of one arc over slew and load points
* ==============================================================================

.include "/opt/pdk/asap7/models/ngspice/7nm_TT.pm"
.include "../../netlist/SDFHx1_ASAP7_75t_R.sp"
.option klu noinit
.temp 25

* supplies and stimulus
vdd VDD 0 pwl(0 0 1e-11 0.7)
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
alter @vCLK[pwl] = [ 0 0 1.01e-09 0 1.010375e-09 0.021 1.010625e-09 0.07 1.01084375e-09 0.1111208 1.01109375e-09 0.1548897 1.01134375e-09 0.1955618 1.01159375e-09 0.2334591 1.01184375e-09 0.26887 1.012125e-09 0.3060561 1.0126875e-09 0.3732421 1.013e-09 0.407071 1.0133125e-09 0.4388048 1.014e-09 0.5025181 1.01475e-09 0.5645885 1.015625e-09 0.63 1.01621875e-09 0.6712881 1.01665625e-09 0.7 2.01665625e-09 0.7 2.01703125e-09 0.679 2.01728125e-09 0.63 2.0175e-09 0.5888792 2.01775e-09 0.5451103 2.018e-09 0.5044382 2.01825e-09 0.4665409 2.0185e-09 0.43113 2.01878125e-09 0.3939439 2.01934375e-09 0.3267579 2.01965625e-09 0.292929 2.01996875e-09 0.2611952 2.02065625e-09 0.1974819 2.02140625e-09 0.1354115 2.02228125e-09 0.07 2.022875e-09 0.0287119 2.0233125e-09 0 3.0233125e-09 0 3.0236875e-09 0.021 3.0239375e-09 0.07 3.02415625e-09 0.1111208 3.02440625e-09 0.1548897 3.02465625e-09 0.1955618 3.02490625e-09 0.2334591 3.02515625e-09 0.26887 3.0254375e-09 0.3060561 3.026e-09 0.3732421 3.0263125e-09 0.407071 3.026625e-09 0.4388048 3.0273125e-09 0.5025181 3.0280625e-09 0.5645885 3.0289375e-09 0.63 3.02953125e-09 0.6712881 3.02996875e-09 0.7 ]
alter @vD[pwl] = [ 0 0 2.01665625e-09 0 2.01703125e-09 0.021 2.01728125e-09 0.07 2.0175e-09 0.1111208 2.01775e-09 0.1548897 2.018e-09 0.1955618 2.01825e-09 0.2334591 2.0185e-09 0.26887 2.01878125e-09 0.3060561 2.01934375e-09 0.3732421 2.01965625e-09 0.407071 2.01996875e-09 0.4388048 2.02065625e-09 0.5025181 2.02140625e-09 0.5645885 2.02228125e-09 0.63 2.022875e-09 0.6712881 2.0233125e-09 0.7 ]
alter @vSI[pwl] = [ 0 0 ]
alter @vSE[pwl] = [ 0 0 ]
tran 6.25e-13 4.02996875e-09 0 6.25e-13
let t_stop = time[length(time) - 1]
let c_load = @cload[capacitance]
meas tran t_in when v(CLK)=0.35 rise=LAST
meas tran x00 when v(QN)=0.021 fall=LAST from=3.0233125e-09
meas tran x01 when v(QN)=0.07 fall=LAST from=3.0233125e-09
meas tran x02 when v(QN)=0.1111208 fall=LAST from=3.0233125e-09
meas tran x03 when v(QN)=0.1548897 fall=LAST from=3.0233125e-09
meas tran x04 when v(QN)=0.1955618 fall=LAST from=3.0233125e-09
meas tran x05 when v(QN)=0.2334591 fall=LAST from=3.0233125e-09
meas tran x06 when v(QN)=0.26887 fall=LAST from=3.0233125e-09
meas tran x07 when v(QN)=0.3060561 fall=LAST from=3.0233125e-09
meas tran x08 when v(QN)=0.35 fall=LAST from=3.0233125e-09
meas tran x09 when v(QN)=0.3732421 fall=LAST from=3.0233125e-09
meas tran x10 when v(QN)=0.407071 fall=LAST from=3.0233125e-09
meas tran x11 when v(QN)=0.4388048 fall=LAST from=3.0233125e-09
meas tran x12 when v(QN)=0.5025181 fall=LAST from=3.0233125e-09
meas tran x13 when v(QN)=0.5645885 fall=LAST from=3.0233125e-09
meas tran x14 when v(QN)=0.63 fall=LAST from=3.0233125e-09
meas tran x15 when v(QN)=0.6712881 fall=LAST from=3.0233125e-09
meas tran q_vdd integ i(vdd) from=3.0233125e-09 to=4.02996875e-09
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
alter @vCLK[pwl] = [ 0 0 1.01e-09 0 1.010375e-09 0.021 1.010625e-09 0.07 1.01084375e-09 0.1111208 1.01109375e-09 0.1548897 1.01134375e-09 0.1955618 1.01159375e-09 0.2334591 1.01184375e-09 0.26887 1.012125e-09 0.3060561 1.0126875e-09 0.3732421 1.013e-09 0.407071 1.0133125e-09 0.4388048 1.014e-09 0.5025181 1.01475e-09 0.5645885 1.015625e-09 0.63 1.01621875e-09 0.6712881 1.01665625e-09 0.7 2.01665625e-09 0.7 2.01703125e-09 0.679 2.01728125e-09 0.63 2.0175e-09 0.5888792 2.01775e-09 0.5451103 2.018e-09 0.5044382 2.01825e-09 0.4665409 2.0185e-09 0.43113 2.01878125e-09 0.3939439 2.01934375e-09 0.3267579 2.01965625e-09 0.292929 2.01996875e-09 0.2611952 2.02065625e-09 0.1974819 2.02140625e-09 0.1354115 2.02228125e-09 0.07 2.022875e-09 0.0287119 2.0233125e-09 0 3.0233125e-09 0 3.0236875e-09 0.021 3.0239375e-09 0.07 3.02415625e-09 0.1111208 3.02440625e-09 0.1548897 3.02465625e-09 0.1955618 3.02490625e-09 0.2334591 3.02515625e-09 0.26887 3.0254375e-09 0.3060561 3.026e-09 0.3732421 3.0263125e-09 0.407071 3.026625e-09 0.4388048 3.0273125e-09 0.5025181 3.0280625e-09 0.5645885 3.0289375e-09 0.63 3.02953125e-09 0.6712881 3.02996875e-09 0.7 ]
alter @vD[pwl] = [ 0 0 2.01665625e-09 0 2.01703125e-09 0.021 2.01728125e-09 0.07 2.0175e-09 0.1111208 2.01775e-09 0.1548897 2.018e-09 0.1955618 2.01825e-09 0.2334591 2.0185e-09 0.26887 2.01878125e-09 0.3060561 2.01934375e-09 0.3732421 2.01965625e-09 0.407071 2.01996875e-09 0.4388048 2.02065625e-09 0.5025181 2.02140625e-09 0.5645885 2.02228125e-09 0.63 2.022875e-09 0.6712881 2.0233125e-09 0.7 ]
alter @vSI[pwl] = [ 0 0 ]
alter @vSE[pwl] = [ 0 0 ]
tran 6.25e-13 4.02996875e-09 0 6.25e-13
let t_stop = time[length(time) - 1]
let c_load = @cload[capacitance]
meas tran t_in when v(CLK)=0.35 rise=LAST
meas tran x00 when v(QN)=0.021 fall=LAST from=3.0233125e-09
meas tran x01 when v(QN)=0.07 fall=LAST from=3.0233125e-09
meas tran x02 when v(QN)=0.1111208 fall=LAST from=3.0233125e-09
meas tran x03 when v(QN)=0.1548897 fall=LAST from=3.0233125e-09
meas tran x04 when v(QN)=0.1955618 fall=LAST from=3.0233125e-09
meas tran x05 when v(QN)=0.2334591 fall=LAST from=3.0233125e-09
meas tran x06 when v(QN)=0.26887 fall=LAST from=3.0233125e-09
meas tran x07 when v(QN)=0.3060561 fall=LAST from=3.0233125e-09
meas tran x08 when v(QN)=0.35 fall=LAST from=3.0233125e-09
meas tran x09 when v(QN)=0.3732421 fall=LAST from=3.0233125e-09
meas tran x10 when v(QN)=0.407071 fall=LAST from=3.0233125e-09
meas tran x11 when v(QN)=0.4388048 fall=LAST from=3.0233125e-09
meas tran x12 when v(QN)=0.5025181 fall=LAST from=3.0233125e-09
meas tran x13 when v(QN)=0.5645885 fall=LAST from=3.0233125e-09
meas tran x14 when v(QN)=0.63 fall=LAST from=3.0233125e-09
meas tran x15 when v(QN)=0.6712881 fall=LAST from=3.0233125e-09
meas tran q_vdd integ i(vdd) from=3.0233125e-09 to=4.02996875e-09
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
