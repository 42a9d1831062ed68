* open-loop PWM transfer: T2 against Vcont, and the follower error
.param vc = 0.4 release = 120u

* power up from 0 V, so that no operating point has to be found with the supply on
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcont vcont 0 {vc}
* OTA bias from the bias generator, its other outputs into dummy loads
Xbias vdd 0 icn icp ibota ifloor biasgen
Vicn icn 0 0.6
Vicp icp 0 1.2
Vfloor ifloor 0 1.2
Voverride override 0 0
Riconst iconst 0 1e12

Xdut vdd 0 vcont ibota ctl ctl override iconst pgate ramp conv pwm_core

* both ramps into one Cramp array, held at 0 V until the mirror gate has settled (the
* mirror gates hold about 40 pF, which the bias charges in tens of microseconds)
Xcramp ramp conv 0 mim_cramp
Vreset reset 0 pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
Sramp ramp 0 reset 0 discharge
Sconv conv 0 reset 0 discharge
.model discharge sw vt = 0.9 vh = 0.05 ron = 100 roff = 1e16

.option method = gear
.control
* Rbias's top is read at the release, the first point where the block has settled with the
* supply on. Its headroom inside the supply turns negative on a false solution of the kit's
* res_xhigh_po, and stays at -1 kV if the net is never read.
let rbias_top = -1e3
let rbias_headroom = -1e3
let probed = 0

* five points over the silicon Vcont range for equation 7
foreach point 0.24 0.32 0.40 0.50 0.62
  alterparam vc = $point
  reset
  tran 100n 285u 0 200n
  meas tran start when v(reset)=0.9 fall=1
  meas tran cross when v(ramp)=1.0 rise=1
  let t2 = (cross - start) * 1e6

  * keep the run whose Rbias top is nearest a rail
  meas tran vr_release find v(xdut.vr) at=start
  meas tran vdd_release find v(vdd) at=start
  let headroom = vr_release
  if vdd_release - vr_release < headroom
    let headroom = vdd_release - vr_release
  end
  if probed = 0 | headroom < rbias_headroom
    let rbias_headroom = headroom
    let rbias_top = vr_release
    let probed = 1
  end

  meas tran follow avg v(xdut.vr) from=start to=cross
  let error_mv = (follow - $point) * 1000
  echo "vcont_v = $point"
  echo "t2_us = $&t2"
  echo "follow_error_mv = $&error_mv"
end

* two points beside the nominal 0.4 V for the slope dT2/dVcont
foreach point 0.39 0.41
  alterparam vc = $point
  reset
  tran 100n 285u 0 200n
  meas tran start when v(reset)=0.9 fall=1
  meas tran cross when v(ramp)=1.0 rise=1
  let t2 = (cross - start) * 1e6

  * keep the run whose Rbias top is nearest a rail
  meas tran vr_release find v(xdut.vr) at=start
  meas tran vdd_release find v(vdd) at=start
  let headroom = vr_release
  if vdd_release - vr_release < headroom
    let headroom = vdd_release - vr_release
  end
  if probed = 0 | headroom < rbias_headroom
    let rbias_headroom = headroom
    let rbias_top = vr_release
    let probed = 1
  end

  echo "slope_vcont_v = $point"
  echo "slope_t2_us = $&t2"
end

* print the run nearest a rail
echo "rbias_top_v = $&rbias_top"
echo "rbias_headroom_v = $&rbias_headroom"
.endc
.end
