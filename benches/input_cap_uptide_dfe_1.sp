* input capacitance of D on uptide_dfe_1, DE high and DE low

* Pin capacitance is charge over swing. D takes a straight 100 ps ramp up and
* then down, and the charge that its source delivers is integrated over a
* window that starts and ends settled. CLK is held high so that the master
* is closed and no latch node moves, and each DE state has its own instance.

* SUPPLIES AND HELD INPUTS
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 {vdd}
vde1 de1 0 {vdd}
vde0 de0 0 0

* D RAMPS
vd1 d1 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
vd0 d0 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)

xdut1 clk d1 de1 q1 vdd vss uptide_dfe_1
xdut0 clk d0 de0 q0 vdd vss uptide_dfe_1

* Both latches start from a stored 0, because the loop has no other drive
* while CLK is held and the operating point could settle at mid-rail.
.ic v(xdut1.m)=0 v(xdut1.s)={vdd} v(xdut0.m)=0 v(xdut0.s)={vdd}

.control
tran 1p 7n

* CHARGE PER EDGE
meas tran q1_rise integ i(vd1) from=0.5n to=3.5n
meas tran q1_fall integ i(vd1) from=3.5n to=6.5n
meas tran q0_rise integ i(vd0) from=0.5n to=3.5n
meas tran q0_fall integ i(vd0) from=3.5n to=6.5n
meas tran swing find v(vdd) at=2n

* CAPACITANCE IN FF
let c1_rise = -q1_rise / swing * 1e15
let c1_fall = q1_fall / swing * 1e15
let c0_rise = -q0_rise / swing * 1e15
let c0_fall = q0_fall / swing * 1e15
let c1 = (c1_rise + c1_fall) / 2
let c0 = (c0_rise + c0_fall) / 2
let ratio = c1 / c0
if ratio < 1
  let ratio = c0 / c1
end

echo "c_d_de1_rise_ff = $&c1_rise"
echo "c_d_de1_fall_ff = $&c1_fall"
echo "c_d_de0_rise_ff = $&c0_rise"
echo "c_d_de0_fall_ff = $&c0_fall"
echo "c_d_de1_ff = $&c1"
echo "c_d_de0_ff = $&c0"
echo "d_ratio = $&ratio"
.endc

.end
