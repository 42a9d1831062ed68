* mirror ratio of the PWLL three-branch mirror at equal drain voltages
.param iref = 0.2u

Vdd vdd 0 {vdd}
Xdut in out1 out2 vdd vdd mirror_plvt_pwll

* reference current into the diode, outputs held at the diode voltage
Iin in 0 {iref}
Vsense1 out1 hold1 0
Ehold1 hold1 0 in 0 1
Vsense2 out2 hold2 0
Ehold2 hold2 0 in 0 1

.control
op
let ratio1 = i(Vsense1) / 0.2e-6
let ratio2 = i(Vsense2) / 0.2e-6
let error1 = (ratio1 - 1) * 100
let error2 = (ratio2 - 1) * 100
echo "vin_v = $&v(in)"
echo "ratio_error_pct = $&error1"
echo "ratio_error_pct = $&error2"
.endc
.end
