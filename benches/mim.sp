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

* the stacked arrays (sweep.py): the same two drives for each ratioed one
Va8 a8 0 dc {vdd/2} ac 1
Vb8 b8 0 dc {vdd/2}
Xchecker_a a8 b8 0 mim_checker
Va9 a9 0 dc {vdd/2}
Vb9 b9 0 dc {vdd/2} ac 1
Xchecker_b a9 b9 0 mim_checker

Va10 a10 0 dc {vdd/2} ac 1
Vb10 b10 0 dc {vdd/2}
Xstack_1to8_a a10 b10 0 mim_stack_1to8
Va11 a11 0 dc {vdd/2}
Vb11 b11 0 dc {vdd/2} ac 1
Xstack_1to8_b a11 b11 0 mim_stack_1to8

Va12 a12 0 dc {vdd/2} ac 1
Vb12 b12 0 dc {vdd/2}
Xstack_odd_a a12 b12 0 mim_stack_odd
Va13 a13 0 dc {vdd/2}
Vb13 b13 0 dc {vdd/2} ac 1
Xstack_odd_b a13 b13 0 mim_stack_odd

* four stacked 20 um units, and one unit of the kit's two devices (the lower one 0.72 um longer)
Vsheet a14 0 dc {vdd/2} ac 1
Xsheet a14 0 mim_stack_sheet
Vkit a15 0 dc {vdd/2} ac 1
Xkit_lower a15 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20.72
Xkit_upper 0 a15 sky130_fd_pr__cap_mim_m3_2 w=20 l=20

* one stacked Cramp unit of the kit (8.75 um), against the 30 units of each group
Vkit_cramp a16 0 dc {vdd/2} ac 1
Xkit_cramp_lower a16 0 sky130_fd_pr__cap_mim_m3_1 w=8.75 l=9.47
Xkit_cramp_upper 0 a16 sky130_fd_pr__cap_mim_m3_2 w=8.75 l=8.75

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
let c8 = -imag(i(Va8)) / w
let c9 = -imag(i(Vb9)) / w
let c10 = -imag(i(Va10)) / w
let c11 = -imag(i(Vb11)) / w
let c12 = -imag(i(Va12)) / w
let c13 = -imag(i(Vb13)) / w
let c14 = -imag(i(Vsheet)) / w
let c15 = -imag(i(Vkit)) / w
let c16 = -imag(i(Vkit_cramp)) / w
let e1 = (c2 / c1 / 1 - 1) * 100
let e2 = (c4 / c3 / 8 - 1) * 100
let e3 = (c6 / c5 / 2 - 1) * 100
let e4 = (c9 / c8 / 1 - 1) * 100
let e5 = (c11 / c10 / 8 - 1) * 100
let e6 = (c13 / c12 / 2 - 1) * 100
let unit_sheet = c14 / 4
let unit_cramp = c1 / 30
let v1 = (unit_sheet / c15 - 1) * 100
let v2 = (unit_cramp / c16 - 1) * 100
echo "cramp_t1_pf = $&c1"
echo "cramp_t2_pf = $&c2"
echo "mim1to8_t1_pf = $&c3"
echo "mim1to8_t2_pf = $&c4"
echo "cp_pf = $&c7"
echo "stack_unit_pf = $&unit_sheet"
echo "kit_stack_unit_pf = $&c15"
echo "stack_value_error_pct = $&v1"
echo "cramp_unit_pf = $&unit_cramp"
echo "kit_cramp_unit_pf = $&c16"
echo "cramp_value_error_pct = $&v2"
echo "ratio_error_pct = $&e1"
echo "ratio_error_pct = $&e2"
echo "ratio_error_pct = $&e3"
echo "ratio_error_pct = $&e4"
echo "ratio_error_pct = $&e5"
echo "ratio_error_pct = $&e6"
.endc
.end
