* systematic input offset of every sweep pair with matched loads
.param itail = 0.2u vcm_p = 0.4 vcm_n = 1.0 rload = 1meg

Vdd vdd 0 {vdd}

* pfet pairs: tail from VDD, loads to ground, common mode at the low end of the Vcont range
Xota d1a d2a g1a g2a sa vdd diffpair_plvt_ota
Ita vdd sa {itail}
Rla1 d1a 0 {rload}
Rla2 d2a 0 {rload}
Vca g2a 0 {vcm_p}
Ena g1a g2a d1a d2a 1000

Xpodd d1b d2b g1b g2b sb vdd diffpair_p_odd
Itb vdd sb {itail}
Rlb1 d1b 0 {rload}
Rlb2 d2b 0 {rload}
Vcb g2b 0 {vcm_p}
Enb g1b g2b d1b d2b 1000

* nfet pairs: tail to ground, loads from VDD, common mode at VREF
Xabba d1c d2c g1c g2c sc 0 diffpair_n_abba
Itc sc 0 {itail}
Rlc1 vdd d1c {rload}
Rlc2 vdd d2c {rload}
Vcc g2c 0 {vcm_n}
Enc g1c g2c d1c d2c 1000

Xcomp d1d d2d g1d g2d sd 0 diffpair_n_comp
Itd sd 0 {itail}
Rld1 vdd d1d {rload}
Rld2 vdd d2d {rload}
Vcd g2d 0 {vcm_n}
End g1d g2d d1d d2d 1000

.control
op
let oa = (v(g1a) - v(g2a)) * 1000
let ob = (v(g1b) - v(g2b)) * 1000
let oc = (v(g1c) - v(g2c)) * 1000
let od = (v(g1d) - v(g2d)) * 1000
echo "offset_mv = $&oa"
echo "offset_mv = $&ob"
echo "offset_mv = $&oc"
echo "offset_mv = $&od"
.endc
.end
