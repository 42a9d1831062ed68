* phase detector and ramp logic: UP and DN widths of every case
.param period = {1 / refclk_hz} half = {period / 2} pulse = 0.3u
.param early = 3u late = 4u blanked = 50n unblanked = 2u held = 1u

Vdd vdd 0 {vdd}
Vover override 0 0

* REFCLK high first, falling edges at 0.5, 1.5, 2.5, 3.5, 4.5 and 5.5 periods (700 us holds
* them at the 7,950 Hz of a crossing corner)
Vclk refclk 0 pulse({vdd} 0 {half} 2n 2n {half - 2n} {period})

* B: early in the first period, late in the second, none in the third, 50 ns after the falling
* edge in the fourth and still high 1 us after it, when CLR has ended at every corner (a B that
* outlasts CLR must not count), 2 us after the falling edge in the fifth
Vb b 0 pwl(0 0
+ {period - early} 0 {period - early + 2n} {vdd} {period - early + pulse} {vdd} {period - early + pulse + 2n} 0
+ {2 * period + late} 0 {2 * period + late + 2n} {vdd} {2 * period + late + pulse} {vdd} {2 * period + late + pulse + 2n} 0
+ {3.5 * period + blanked} 0 {3.5 * period + blanked + 2n} {vdd} {3.5 * period + blanked + held} {vdd}
+ {3.5 * period + blanked + held + 2n} 0
+ {4.5 * period + unblanked} 0 {4.5 * period + unblanked + 2n} {vdd} {4.5 * period + unblanked + pulse} {vdd}
+ {4.5 * period + unblanked + pulse + 2n} 0)

Xdut vdd 0 refclk b override fb upon upoff dnon dnoff disch convrst comprst upq dnq pd_logic

* Power-up with one flip-flop set, in either REFCLK phase, and no crossing (Vcont at 0 V):
* UP must take the whole high half of the first full period.
Vclkl refclkl 0 pulse(0 {vdd} {half} 2n 2n {half - 2n} {period})
Vlow blow 0 0
Xdnh vdd 0 refclk blow override fb1 up1 up1b dn1 dn1b d1 c1 r1 upq1 dnq1 pd_logic
Xdnl vdd 0 refclkl blow override fb2 up2 up2b dn2 dn2b d2 c2 r2 upq2 dnq2 pd_logic
Xuph vdd 0 refclk blow override fb3 up3 up3b dn3 dn3b d3 c3 r3 upq3 dnq3 pd_logic
Xupl vdd 0 refclkl blow override fb4 up4 up4b dn4 dn4b d4 c4 r4 upq4 dnq4 pd_logic
.ic v(dnq1)={vdd} v(xdnh.dfqb)=0 v(dnq2)={vdd} v(xdnl.dfqb)=0
+ v(upq3)={vdd} v(xuph.ufqb)=0 v(upq4)={vdd} v(xupl.ufqb)=0

.option method = gear trtol = 1

.control
* A tighter truncation error (trtol = 1, against the default 7): with the default, both gear and
* the trapezoidal rule stepped over the flip-flops' latching and gave wrong widths at several
* corners, even with a 1 ns time step. With trtol = 1, runs of this deck at tt, ss_cold and
* ff_hot with time steps of 20 ns, 50 ns (this one) and 200 ns gave every width error within
* 0.02 ns of each other, and blanking figures within 18 ns: 370.7 ns, 381.4 ns and 388.4 ns at
* ss_cold, so the 50 ns step reads the blanking up to 7 ns short (runs of 2026-12-22).
tran 5n 700u 0 50n uic

* period windows between falling REFCLK edges
meas tran f1 when v(refclk)=0.9 fall=1
meas tran f2 when v(refclk)=0.9 fall=2
meas tran f3 when v(refclk)=0.9 fall=3
meas tran f4 when v(refclk)=0.9 fall=4
meas tran f5 when v(refclk)=0.9 fall=5
meas tran f6 when v(refclk)=0.9 fall=6
meas tran g1 when v(refclkl)=0.9 fall=1
meas tran g2 when v(refclkl)=0.9 fall=2
let half = (f2 - f1) / 2

* UP and DN widths as the time integral of each output over its window
meas tran u1 integ v(upon) from=$&f1 to=$&f2
meas tran d1 integ v(dnon) from=$&f1 to=$&f2
meas tran u2 integ v(upon) from=$&f2 to=$&f3
meas tran d2 integ v(dnon) from=$&f2 to=$&f3
meas tran u3 integ v(upon) from=$&f3 to=$&f4
meas tran d3 integ v(dnon) from=$&f3 to=$&f4
meas tran u4 integ v(upon) from=$&f4 to=$&f5
meas tran d4 integ v(dnon) from=$&f4 to=$&f5
meas tran u5 integ v(upon) from=$&f5 to=$&f6
meas tran d5 integ v(dnon) from=$&f5 to=$&f6
meas tran pu1 integ v(up1) from=$&f1 to=$&f2
meas tran pd1 integ v(dn1) from=$&f1 to=$&f2
meas tran pu2 integ v(up2) from=$&g1 to=$&g2
meas tran pd2 integ v(dn2) from=$&g1 to=$&g2
meas tran pu3 integ v(up3) from=$&f1 to=$&f2
meas tran pd3 integ v(dn3) from=$&f1 to=$&f2
meas tran pu4 integ v(up4) from=$&g1 to=$&g2
meas tran pd4 integ v(dn4) from=$&g1 to=$&g2
meas tran blank trig v(xdut.clr) val=0.9 rise=1 targ v(xdut.clr) val=0.9 fall=1

* errors against the widths that each case defines, in us
let k = 1e6 / v(vdd)[0]
let e1u = u1 * k
let e1d = d1 * k - 3
let e2u = u2 * k - 4
let e2d = d2 * k
let e3u = u3 * k - half * 1e6
let e3d = d3 * k
let e4u = u4 * k - half * 1e6
let e4d = d4 * k
let e5u = u5 * k
let e5d = d5 * k - (half * 1e6 - 2)
let e6u = pu1 * k - half * 1e6
let e6d = pd1 * k
let e7u = pu2 * k - half * 1e6
let e7d = pd2 * k
let e8u = pu3 * k - half * 1e6
let e8d = pd3 * k
let e9u = pu4 * k - half * 1e6
let e9d = pd4 * k
let blank_ns = blank * 1e9
echo "case early_up"
echo "width_error_us = $&e1u"
echo "case early_dn"
echo "width_error_us = $&e1d"
echo "case late_up"
echo "width_error_us = $&e2u"
echo "case late_dn"
echo "width_error_us = $&e2d"
echo "case overflow_up"
echo "width_error_us = $&e3u"
echo "case overflow_dn"
echo "width_error_us = $&e3d"
echo "case blanked_up"
echo "width_error_us = $&e4u"
echo "case blanked_dn"
echo "width_error_us = $&e4d"
echo "case unblanked_up"
echo "width_error_us = $&e5u"
echo "case unblanked_dn"
echo "width_error_us = $&e5d"
echo "case powerup_dn_high_up"
echo "width_error_us = $&e6u"
echo "case powerup_dn_high_dn"
echo "width_error_us = $&e6d"
echo "case powerup_dn_low_up"
echo "width_error_us = $&e7u"
echo "case powerup_dn_low_dn"
echo "width_error_us = $&e7d"
echo "case powerup_up_high_up"
echo "width_error_us = $&e8u"
echo "case powerup_up_high_dn"
echo "width_error_us = $&e8d"
echo "case powerup_up_low_up"
echo "width_error_us = $&e9u"
echo "case powerup_up_low_dn"
echo "width_error_us = $&e9d"
echo "blanking_ns = $&blank_ns"
.endc
.end
