* group ratio of the ratioed MiM arrays
.param ratio_cramp = 1 ratio_1to8 = 8 ratio_odd = 2

* each top plate is driven alone at a mid-supply bias while the other group and the bottom plate sit at ac ground
Va1 a1 0 dc {vdd/2} ac 1
Vb1 b1 0 dc {vdd/2}
Xcramp_a a1 b1 0 mim_cramp
Va2 a2 0 dc {vdd/2}
Vb2 b2 0 dc {vdd/2} ac 1
Xcramp_b a2 b2 0 mim_cramp

Va3 a3 0 dc {vdd/2} ac 1
Vb3 b3 0 dc {vdd/2}
X1to8_a a3 b3 0 mim_1to8
Va4 a4 0 dc {vdd/2}
Vb4 b4 0 dc {vdd/2} ac 1
X1to8_b a4 b4 0 mim_1to8

Va5 a5 0 dc {vdd/2} ac 1
Vb5 b5 0 dc {vdd/2}
Xodd_a a5 b5 0 mim_odd
Va6 a6 0 dc {vdd/2}
Vb6 b6 0 dc {vdd/2} ac 1
Xodd_b a6 b6 0 mim_odd

* Cp on its own, for its value
Vcp a7 0 dc {vdd/2} ac 1
Xcp a7 0 mim_cp

.control
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6 * 1e-12
let c1 = -imag(i(Va1)) / w
let c2 = -imag(i(Vb2)) / w
let c3 = -imag(i(Va3)) / w
let c4 = -imag(i(Vb4)) / w
let c5 = -imag(i(Va5)) / w
let c6 = -imag(i(Vb6)) / w
let c7 = -imag(i(Vcp)) / w
let e1 = (c2 / c1 / 1 - 1) * 100
let e2 = (c4 / c3 / 8 - 1) * 100
let e3 = (c6 / c5 / 2 - 1) * 100
echo "cramp_t1_pf = $&c1"
echo "cramp_t2_pf = $&c2"
echo "mim1to8_t1_pf = $&c3"
echo "mim1to8_t2_pf = $&c4"
echo "cp_pf = $&c7"
echo "ratio_error_pct = $&e1"
echo "ratio_error_pct = $&e2"
echo "ratio_error_pct = $&e3"
.endc
.end
