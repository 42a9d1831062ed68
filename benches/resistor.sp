* two-terminal resistance of the sweep resistors
.param vtest = 0.05

Vtest top 0 {vtest}
Vsense_rbias top a1 0
Xrbias a1 0 0 res_rbias
Vsense_biasgen top a5 0
Xbiasgen a5 0 0 res_biasgen
Vsense_cmpload top a6 0
Xcmpload a6 0 0 res_cmpload
Vsense_boost top a7 0
Xboost a7 0 0 res_boost
Vsense_short top a2 0
Xshort a2 0 0 res_short
Vsense_mid top a3 0
Xmid a3 0 0 res_mid
Vsense_wide top a4 0
Xwide a4 0 0 res_wide

.control
op
let r1 = 0.05 / i(Vsense_rbias)
let r2 = 0.05 / i(Vsense_short)
let r3 = 0.05 / i(Vsense_mid)
let r4 = 0.05 / i(Vsense_wide)
let r5 = 0.05 / i(Vsense_biasgen)
let r6 = 0.05 / i(Vsense_cmpload)
let r7 = 0.05 / i(Vsense_boost)
echo "res_rbias_ohm = $&r1"
echo "res_short_ohm = $&r2"
echo "res_mid_ohm = $&r3"
echo "res_wide_ohm = $&r4"
echo "res_biasgen_ohm = $&r5"
echo "res_cmpload_ohm = $&r6"
echo "res_boost_ohm = $&r7"
.endc
.end
