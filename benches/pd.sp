* phase detector and ramp logic: UP and DN widths of every case
.param period = {1 / refclk_hz} half = {period / 2} pulse = 0.3u
.param early = 3u late = 3u blanked = 50n unblanked = 2u held = 1u short = 0.5u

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

Xdut vdd 0 refclk b override fb upon upoff dnon dnoff disch convrst comprst upq dnq
+ bupon bupoff bdnon bdnoff pd_logic

.option method = gear trtol = 1

.control
* A tighter truncation error (trtol = 1, against the default 7): with the default, both gear and
* the trapezoidal rule stepped over the flip-flops' latching and gave wrong widths at several
* corners, even with a 1 ns time step. With trtol = 1, runs of this deck at tt, ss_cold and
* ff_hot with time steps of 20 ns, 50 ns and 200 ns gave every width error within 0.02 ns of each
* other, and blanking figures within 18 ns: 370.7 ns, 381.4 ns and 388.4 ns at ss_cold (runs of
* 2026-12-22, before the boost). With the boost delays the bench took 6 min 10 s at tt with a
* 50 ns step, and a 100 ns step (this one) 3 min 26 s, on one thread; against the 50 ns step
* at tt, ss_cold and ff_hot, every width moved by less than 0.02 ns, tb by less than 4 ns, every
* boost width by less than 8 ns, and the blanking read up to 8 ns shorter (378.3 ns against 386.1 ns at
* ss_cold), which with the 50 ns step's own 7 ns puts it up to 15 ns short of the finest step.
tran 5n 700u 0 100n uic

* period windows between falling REFCLK edges
meas tran f1 when v(refclk)=0.9 fall=1
meas tran f2 when v(refclk)=0.9 fall=2
meas tran f3 when v(refclk)=0.9 fall=3
meas tran f4 when v(refclk)=0.9 fall=4
meas tran f5 when v(refclk)=0.9 fall=5
meas tran f6 when v(refclk)=0.9 fall=6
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
meas tran blank trig v(xdut.clr) val=0.9 rise=1 targ v(xdut.clr) val=0.9 fall=1

* boosts: tb from each flip-flop's first long pulse (DN in the first period, UP in the second),
* and the boost widths of every case against its pulse less tb, or zero under tb
let mid = v(vdd)[0] / 2
meas tran tbd trig v(dnq) val=$&mid td=$&f1 rise=1 targ v(bdnon) val=$&mid td=$&f1 rise=1
meas tran tbu trig v(upq) val=$&mid td=$&f2 rise=1 targ v(bupon) val=$&mid td=$&f2 rise=1
meas tran bu1 integ v(bupon) from=$&f1 to=$&f2
meas tran bd1 integ v(bdnon) from=$&f1 to=$&f2
meas tran bu2 integ v(bupon) from=$&f2 to=$&f3
meas tran bd2 integ v(bdnon) from=$&f2 to=$&f3
meas tran bu3 integ v(bupon) from=$&f3 to=$&f4
meas tran bd3 integ v(bdnon) from=$&f3 to=$&f4

* errors against the widths that each case defines, in us
let k = 1e6 / v(vdd)[0]
let e1u = u1 * k
let e1d = d1 * k - 3
let e2u = u2 * k - 3
let e2d = d2 * k
let e3u = u3 * k - half * 1e6
let e3d = d3 * k
let e4u = u4 * k - half * 1e6
let e4d = d4 * k
let e5u = u5 * k
let e5d = d5 * k - (half * 1e6 - 2)
let blank_ns = blank * 1e9
let tbd_us = tbd * 1e6
let tbu_us = tbu * 1e6
let g1d = bd1 * k - (3 - tbd_us)
let g1u = bu1 * k
let g2u = bu2 * k - (3 - tbu_us)
let g2d = bd2 * k
let g3u = bu3 * k - (half * 1e6 - tbu_us)
let g3d = bd3 * k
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
echo "blanking_ns = $&blank_ns"
echo "tb_us = $&tbd_us"
echo "tb_us = $&tbu_us"
echo "case early_dn_boost_dn"
echo "boost_error_us = $&g1d"
echo "case early_dn_boost_up"
echo "boost_error_us = $&g1u"
echo "case late_up_boost_up"
echo "boost_error_us = $&g2u"
echo "case late_up_boost_dn"
echo "boost_error_us = $&g2d"
echo "case overflow_boost_up"
echo "boost_error_us = $&g3u"
echo "case overflow_boost_dn"
echo "boost_error_us = $&g3d"
.endc
.end
