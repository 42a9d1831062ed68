* charge pump currents, charge per pulse and leakage into Vcont
.param vc = 0.4 start = 20u width = 1u short = 20n

Vdd vdd 0 {vdd}
Vover override 0 0

* bias generator and PWM core, which give the pump its floor and its copy of Ibias
Xbias vdd 0 icn icp ibota ifloor biasgen
Vicn icn 0 0.6
Vicp icp 0 1.2
Xcore vdd 0 vcont ibota ctl ctl override iconst pgate iramp iconv pwm_core
Viramp iramp 0 0.5
Viconv iconv 0 0.5
* about 0.2 uA out of ICONST once OVERRIDE switches it onto the mirror
Riconst iconst 0 2.5meg

* Vcont held by a source: the pump's current into Vcont flows on into the source
Vcont vcont 0 {vc}
Xpump vdd 0 vcont pgate ifloor upon upoff dnon dnoff bupon bupoff bdnon bdnoff pump

* steering: UP for 1 us, then DN for 1 us, then UP and DN for 20 ns each, then UP and DN for
* 1 us each with their boosts
Vup upon 0 pwl(0 0 {start} 0 {start + 1n} {vdd} {start + width} {vdd} {start + width + 1n} 0
+ {start + 10u} 0 {start + 10u + 1n} {vdd} {start + 10u + short} {vdd} {start + 10u + short + 1n} 0
+ {start + 20u} 0 {start + 20u + 1n} {vdd} {start + 20u + width} {vdd} {start + 20u + width + 1n} 0)
Vupb upoff 0 pwl(0 {vdd} {start} {vdd} {start + 1n} 0 {start + width} 0 {start + width + 1n} {vdd}
+ {start + 10u} {vdd} {start + 10u + 1n} 0 {start + 10u + short} 0 {start + 10u + short + 1n} {vdd}
+ {start + 20u} {vdd} {start + 20u + 1n} 0 {start + 20u + width} 0 {start + 20u + width + 1n} {vdd})
Vdn dnon 0 pwl(0 0 {start + 5u} 0 {start + 5u + 1n} {vdd} {start + 5u + width} {vdd} {start + 5u + width + 1n} 0
+ {start + 15u} 0 {start + 15u + 1n} {vdd} {start + 15u + short} {vdd} {start + 15u + short + 1n} 0
+ {start + 25u} 0 {start + 25u + 1n} {vdd} {start + 25u + width} {vdd} {start + 25u + width + 1n} 0)
Vdnb dnoff 0 pwl(0 {vdd} {start + 5u} {vdd} {start + 5u + 1n} 0 {start + 5u + width} 0 {start + 5u + width + 1n} {vdd}
+ {start + 15u} {vdd} {start + 15u + 1n} 0 {start + 15u + short} 0 {start + 15u + short + 1n} {vdd}
+ {start + 25u} {vdd} {start + 25u + 1n} 0 {start + 25u + width} 0 {start + 25u + width + 1n} {vdd})

* boosted pulses: UP with the boost for 1 us, then DN with the boost for 1 us
.param boosted = {start + 20u}
Vbup bupon 0 pwl(0 0 {boosted} 0 {boosted + 1n} {vdd} {boosted + width} {vdd} {boosted + width + 1n} 0)
Vbupb bupoff 0 pwl(0 {vdd} {boosted} {vdd} {boosted + 1n} 0 {boosted + width} 0 {boosted + width + 1n} {vdd})
Vbdn bdnon 0 pwl(0 0 {boosted + 5u} 0 {boosted + 5u + 1n} {vdd} {boosted + 5u + width} {vdd} {boosted + 5u + width + 1n} 0)
Vbdnb bdnoff 0 pwl(0 {vdd} {boosted + 5u} {vdd} {boosted + 5u + 1n} 0 {boosted + 5u + width} 0
+ {boosted + 5u + width + 1n} {vdd})

* The default gmin stays: with gmin at 1e-15 the operating point at ss, -40 C, res and cap low
* landed on a false solution with Rbias at kilovolts, where the kit's voltage coefficient makes
* the resistor negative. The default moves the leakage figures by less than 0.1 pA.
* Trapezoidal integration rings on the switch edges and moved the 20 ns pair figure by
* 170 ns between time steps of 50 ns and 5 ns; gear moved it by 0.2 ns between 50 ns and 2 ns
* at tt (and by 5 ns with trtol = 1, runs of 2026-12-22).
* The nodesets cover the bias, the OTA and the pump's own nodes: with the first five alone, gmin
* stepping at ff, 125 C, 1.62 V, res and cap high, with Vcont at 0.24 V, ended on a false
* solution with Rbias's top at -0.88 V and the mirror gate at -0.67 V, where the pump gave 3 uA.
* A shunt of 1e15 ohm on every node (under 1 fA at these voltages) gives a node that a planted
* open leaves floating a path: the extracted pump with its UP switch's drain open ended the
* override operating point at ss, -40 C with the kit's resistor body at 5.8e180 (a run of
* pump_switch_open, 2026-12-23), and ran through with the shunt.
.option method = gear rshunt = 1e15
.nodeset v(xcore.vr)={vc} v(ctl)={vc + 0.45} v(pgate)={vdd - 0.45} v(xbias.nb)=0.5 v(xbias.pb)={vdd - 0.9}
+ v(xpump.vdum)={vc} v(ifloor)={vdd - 0.7} v(xpump.nref)=0.4 v(xcore.x)=0.3 v(xcore.d1)=0.3
+ v(xcore.tail)={vc + 0.4} v(xcore.pcas)={vdd - 0.55} v(xcore.xin)={vdd - 0.15}

.control
let tries = 0
let sane = 0
let vtry = 0
let top = 0
foreach point 0.24 0.62 0.92

  * idle leakage into Vcont in PWLL mode. An operating point on a false solution of the kit's
  * res_xhigh_po is solved again from Vcont 10 uV higher, up to three times in all: an
  * extracted pwm_core with rc parasitics met one at fs, -40 C, 0.24 V with Rbias's top at
  * 133 kV, and the pump with its UP switch's drain open (pump_switch_open) one at tt, 0.92 V
  * with Rbias's top at 96 kV (runs of 2026-12-23). The bound is 0.1 V, because at ss, -40 C,
  * 1.62 V the follower holds Rbias's top 18 mV below 0.92 V.
  let tries = 0
  let sane = 0
  let vtry = $point
  while sane = 0
    alterparam vc = $&vtry
    reset
    op
    let top = v(xcore.vr)
    if abs(top - vtry) > 0.1
      echo "pump: false operating point at vcont = $&vtry V, Rbias top at $&top V, solved again"
      let tries = tries + 1
      if tries >= 3
        echo "pump: no regulated operating point at vcont = $point V in three tries"
        quit 1
      end
      let vtry = vtry + 10u
    else
      let sane = 1
    end
  end
  let leak = i(vcont) * 1e12
  echo "vcont_v = $point"
  echo "leakage_pa = $&leak"

  * pulses: charge into Vcont from the source current, the idle current taken off. The reset
  * starts the transient from the nodesets. In a trial with gmin stepping off and no reset here,
  * the transient's operating point at ss, -40 C, res and cap low, at 0.62 V, was a false
  * solution with Rbias at 131 kV, while the op just before it had found the real point.
  reset
  tran 1n 55u 0 50n
  meas tran rtop find v(xcore.vr) at=0
  if abs(rtop - $point) > 0.1
    echo "pump: the transient started from a false operating point, Rbias top at $&rtop V"
    quit 1
  end
  meas tran idle avg i(vcont) from=10u to=19u
  meas tran qup integ i(vcont) from=19.5u to=22u
  meas tran qdn integ i(vcont) from=24.5u to=27u
  meas tran qup_short integ i(vcont) from=29.5u to=32u
  meas tran qdn_short integ i(vcont) from=34.5u to=37u
  meas tran iup avg i(vcont) from=20.5u to=20.9u
  meas tran idn avg i(vcont) from=25.5u to=25.9u
  let up_na = (iup - idle) * 1e9
  let dn_na = (idle - idn) * 1e9
  let up_fc = (qup - idle * 2.5e-6) * 1e15
  let dn_fc = (idle * 2.5e-6 - qdn) * 1e15
  let mismatch = (up_na - dn_na) / (up_na + dn_na) * 200
  let pair_ns = ((qup_short - idle * 2.5e-6) - (idle * 2.5e-6 - qdn_short)) / ((up_na + dn_na) / 2 * 1e-9) * 1e9
  echo "up_na = $&up_na"
  echo "dn_na = $&dn_na"
  echo "up_charge_fc = $&up_fc"
  echo "dn_charge_fc = $&dn_fc"
  echo "mismatch_pct = $&mismatch"
  echo "pair_error_ns = $&pair_ns"

  * boosted pulses: each sense's current against 4 times its plain current of this run, and
  * VDUM's furthest excursion from Vcont while each lasts
  meas tran ibup avg i(vcont) from=40.5u to=40.9u
  meas tran ibdn avg i(vcont) from=45.5u to=45.9u
  meas tran vdum_up_hi max v(xpump.vdum) from=40.05u to=41u
  meas tran vdum_up_lo min v(xpump.vdum) from=40.05u to=41u
  meas tran vdum_dn_hi max v(xpump.vdum) from=45.05u to=46u
  meas tran vdum_dn_lo min v(xpump.vdum) from=45.05u to=46u
  let bup_na = (ibup - idle) * 1e9
  let bdn_na = (idle - ibdn) * 1e9
  let bup_pct = (bup_na / (4 * up_na) - 1) * 100
  let bdn_pct = (bdn_na / (4 * dn_na) - 1) * 100
  let offset_up = 1000 * vdum_up_hi - 1000 * $point
  if 1000 * $point - 1000 * vdum_up_lo > offset_up
    let offset_up = 1000 * $point - 1000 * vdum_up_lo
  end
  let offset_dn = 1000 * vdum_dn_hi - 1000 * $point
  if 1000 * $point - 1000 * vdum_dn_lo > offset_dn
    let offset_dn = 1000 * $point - 1000 * vdum_dn_lo
  end
  echo "boost_up_na = $&bup_na"
  echo "boost_dn_na = $&bdn_na"
  echo "boost_error_pct = $&bup_pct"
  echo "boost_error_pct = $&bdn_pct"
  echo "vdum_offset_mv = $&offset_up"
  echo "vdum_offset_mv = $&offset_dn"

  * idle leakage into Vcont in constant-current mode, after the transient and without a reset,
  * which would undo the alter
  let high = v(vdd)[0]
  alter vover dc = $&high
  op
  let leak_override = i(vcont) * 1e12
  let rbias_override = v(xcore.vr)
  echo "leakage_pa = $&leak_override"
  echo "override_rbias_v = $&rbias_override"
  alter vover dc = 0
end
.endc
.end
