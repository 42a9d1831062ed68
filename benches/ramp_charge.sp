* charge that the comparator input takes from 0 V to VREF, for the RAMP trim
.param vref = 1.0 settle = 10u rise = 20u

Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vreset reset 0 {vdd}

* bias generator with its OTA and floor outputs into dummy loads, as in the comparator bench
Xbias vdd 0 icn icp iota ifloor biasgen
Viota iota 0 1.0
Vfloor ifloor 0 0.5
Xcmp vdd 0 ramp vref icn icp reset b comparator

* the ramp node from 0 V to VREF, slowly enough for the comparator's inner nodes to follow
Vramp ramp 0 pwl(0 0 {settle} 0 {settle + rise} {vref} {2 * settle + rise} {vref})

.option method = gear
.nodeset v(xcmp.o1m)={vdd - 0.45} v(xcmp.o1p)={vdd - 0.45}
.control
tran 10n 50u 0 50n
meas tran charge integ i(vramp) from=5u to=50u
let input_fc = -charge * 1e15
echo "input_charge_fc = $&input_fc"
.endc
.end
