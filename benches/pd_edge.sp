* phase detector: short pulses, OVERRIDE and the power-up pairings, widths of every case
.param period = {1 / refclk_hz} half = {period / 2} pulse = 0.3u short = 0.5u

Vdd vdd 0 {vdd}
Vover override 0 0

* REFCLK high first, falling edges at 0.5, 1.5, 2.5 and 3.5 periods (450 us holds them at the
* 7,950 Hz of a crossing corner)
Vclk refclk 0 pulse({vdd} 0 {half} 2n 2n {half - 2n} {period})

* Short pulses, under tb: FB 0.5 us early in the first period (DN of 0.5 us) and 0.5 us late in
* the second (UP of 0.5 us), and no crossing in the third with OVERRIDE high, which must hold UP
* and both boosts low although the UP flip-flop is set.
Vbs bs 0 pwl(0 0
+ {period - short} 0 {period - short + 2n} {vdd} {period - short + pulse} {vdd} {period - short + pulse + 2n} 0
+ {2 * period + short} 0 {2 * period + short + 2n} {vdd} {2 * period + short + pulse} {vdd}
+ {2 * period + short + pulse + 2n} 0)
Vovs overs 0 pwl(0 0 {2.5 * period} 0 {2.5 * period + 2n} {vdd} {3.5 * period} {vdd} {3.5 * period + 2n} 0)
Xs vdd 0 refclk bs overs fbs ups upsb dns dnsb ds cs rs upqs dnqs bups bupsb bdns bdnsb pd_logic

* Power-up with one flip-flop set and no crossing (Vcont at 0 V): UP must take the whole high
* half of the first full period. The startup bench starts the block from below with the DN
* flip-flop set and REFCLK high, and from above with the UP flip-flop set and REFCLK low, at
* every CI corner, so this bench holds the two other pairings: DN set with REFCLK low, and UP set
* with REFCLK high (doc/pwll.rst, "Run time").
Vclkl refclkl 0 pulse(0 {vdd} {half} 2n 2n {half - 2n} {period})
Vlow blow 0 0
Xdnl vdd 0 refclkl blow override fb2 up2 up2b dn2 dn2b d2 c2 r2 upq2 dnq2
+ bu2 bu2b bd2 bd2b pd_logic
Xuph vdd 0 refclk blow override fb3 up3 up3b dn3 dn3b d3 c3 r3 upq3 dnq3
+ bu3 bu3b bd3 bd3b pd_logic
.ic v(dnq2)={vdd} v(xdnl.dfqb)=0 v(upq3)={vdd} v(xuph.ufqb)=0

.option method = gear trtol = 1

.control
* These three instances run apart from the pd bench's own because every instance is evaluated
* at every time point of a run and each brings its own edges: in one run the four took about
* twice as long as the two decks apart. The settings are the pd bench's (trtol = 1, a 100 ns
* step).
tran 5n 450u 0 100n uic

* period windows between falling REFCLK edges
meas tran f1 when v(refclk)=0.9 fall=1
meas tran f2 when v(refclk)=0.9 fall=2
meas tran f3 when v(refclk)=0.9 fall=3
meas tran f4 when v(refclk)=0.9 fall=4
meas tran g1 when v(refclkl)=0.9 fall=1
meas tran g2 when v(refclkl)=0.9 fall=2
let half = (f2 - f1) / 2

* UP, DN and boost widths as the time integral of each output over its window
meas tran pu2 integ v(up2) from=$&g1 to=$&g2
meas tran pd2 integ v(dn2) from=$&g1 to=$&g2
meas tran pu3 integ v(up3) from=$&f1 to=$&f2
meas tran pd3 integ v(dn3) from=$&f1 to=$&f2
meas tran su1 integ v(ups) from=$&f1 to=$&f2
meas tran sd1 integ v(dns) from=$&f1 to=$&f2
meas tran su2 integ v(ups) from=$&f2 to=$&f3
meas tran sd2 integ v(dns) from=$&f2 to=$&f3
meas tran su3 integ v(ups) from=$&f3 to=$&f4
meas tran sbu1 integ v(bups) from=$&f1 to=$&f2
meas tran sbd1 integ v(bdns) from=$&f1 to=$&f2
meas tran sbu2 integ v(bups) from=$&f2 to=$&f3
meas tran sbd2 integ v(bdns) from=$&f2 to=$&f3
meas tran sbu3 integ v(bups) from=$&f3 to=$&f4
meas tran sbd3 integ v(bdns) from=$&f3 to=$&f4

* errors against the widths that each case defines, in us
let k = 1e6 / v(vdd)[0]
let e7u = pu2 * k - half * 1e6
let e7d = pd2 * k
let e8u = pu3 * k - half * 1e6
let e8d = pd3 * k
let e10d = sd1 * k - 0.5
let e10u = su1 * k
let e11u = su2 * k - 0.5
let e11d = sd2 * k
let e12u = su3 * k
let g10u = sbu1 * k
let g10d = sbd1 * k
let g11u = sbu2 * k
let g11d = sbd2 * k
let g12u = sbu3 * k
let g12d = sbd3 * k
echo "case powerup_dn_low_up"
echo "width_error_us = $&e7u"
echo "case powerup_dn_low_dn"
echo "width_error_us = $&e7d"
echo "case powerup_up_high_up"
echo "width_error_us = $&e8u"
echo "case powerup_up_high_dn"
echo "width_error_us = $&e8d"
echo "case short_dn_dn"
echo "width_error_us = $&e10d"
echo "case short_dn_up"
echo "width_error_us = $&e10u"
echo "case short_up_up"
echo "width_error_us = $&e11u"
echo "case short_up_dn"
echo "width_error_us = $&e11d"
echo "case override_up"
echo "width_error_us = $&e12u"
echo "case short_dn_boost_up"
echo "boost_error_us = $&g10u"
echo "case short_dn_boost_dn"
echo "boost_error_us = $&g10d"
echo "case short_up_boost_up"
echo "boost_error_us = $&g11u"
echo "case short_up_boost_dn"
echo "boost_error_us = $&g11d"
echo "case override_boost_up"
echo "boost_error_us = $&g12u"
echo "case override_boost_dn"
echo "boost_error_us = $&g12d"
.endc
.end
