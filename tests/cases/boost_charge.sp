* charge of one 3 us UP pulse with its boost, and of one 0.5 us UP pulse, into a held Vcont
.param period = 100u half = 50u pulse = 0.3u
Vdd vdd 0 {vdd}
Vover override 0 0
Xbias vdd 0 icn icp ibota ifloor biasgen
Vicn icn 0 0.6
Vicp icp 0 1.2
Xcore vdd 0 vcont ibota ctl ctl override iconst pgate iramp iconv pwm_core
Viramp iramp 0 0.5
Viconv iconv 0 0.5
Riconst iconst 0 2.5meg
Vcont vcont 0 0.4
* REFCLK high first, rising at 100 us and 200 us; B (the comparator) 3 us late in the first
* period and 0.5 us late in the second, so UP lasts 3 us and then 0.5 us
Vclk refclk 0 pulse({vdd} 0 {half} 2n 2n {half - 2n} {period})
Vb b 0 pwl(0 0 {period + 3u} 0 {period + 3u + 2n} {vdd} {period + 3u + pulse} {vdd} {period + 3u + pulse + 2n} 0
+ {2 * period + 0.5u} 0 {2 * period + 0.5u + 2n} {vdd} {2 * period + 0.5u + pulse} {vdd}
+ {2 * period + 0.5u + pulse + 2n} 0)
Xpd vdd 0 refclk b override fb upon upoff dnon dnoff disch convrst comprst upq dnq bupon bupoff bdnon bdnoff
+ pd_logic
Xpump vdd 0 vcont pgate ifloor upon upoff dnon dnoff bupon bupoff bdnon bdnoff pump
.nodeset v(xcore.vr)=0.4 v(ctl)=0.85 v(pgate)={vdd - 0.45} v(xbias.nb)=0.5 v(xbias.pb)={vdd - 0.9}
+ v(xpump.vdum)=0.4 v(ifloor)={vdd - 0.7} v(xpump.nref)=0.4 v(xcore.x)=0.3 v(xcore.d1)=0.3
+ v(xcore.tail)=0.8 v(xcore.pcas)={vdd - 0.55} v(xcore.xin)={vdd - 0.15}
.option method = gear trtol = 1
.control
tran 5n 230u 0 50n
let mid = @vdd[dc] / 2
meas tran idle avg i(vcont) from=80u to=95u
meas tran q3 integ i(vcont) from=99u to=110u
meas tran q05 integ i(vcont) from=199u to=210u
meas tran tb trig v(upq) val=$&mid td=90u rise=1 targ v(bupon) val=$&mid td=90u rise=1
meas tran up3 trig v(upq) val=$&mid td=90u rise=1 targ v(upq) val=$&mid td=90u fall=1
meas tran up05 trig v(upq) val=$&mid td=190u rise=1 targ v(upq) val=$&mid td=190u fall=1
* the pump's current into Vcont flows on into the source, as in the pump bench: the charge is
* the source's, the idle current taken off
let charge3 = (q3 - idle * 11u) * 1e15
let charge05 = (q05 - idle * 11u) * 1e15
let tb_us = tb * 1e6
let up3_us = up3 * 1e6
let up05_us = up05 * 1e6
echo "charge3_fc = $&charge3"
echo "charge05_fc = $&charge05"
echo "tb_us = $&tb_us"
echo "up3_us = $&up3_us"
echo "up05_us = $&up05_us"
.endc
.end
