* loop gain of the OTA and follower that force Vcont across Rbias
.param vc = 0.4 vramp = 0.5

Vdd vdd 0 {vdd}
Vcont vcont 0 {vc}
* OTA bias from the bias generator, its other outputs into dummy loads
Xbias vdd 0 icn icp ibota ifloor biasgen
Vicn icn 0 0.6
Vicp icp 0 1.2
Vfloor ifloor 0 1.2
Voverride override 0 0
Riconst iconst 0 1e12
Viramp iramp 0 {vramp}
Viconv iconv 0 {vramp}

* probe from the OTA output (driver) to the follower gate (load)
Vprobe otaout gate dc 0 ac 1
Iprobe 0 gate dc 0 ac 0

Xdut vdd 0 vcont ibota otaout gate override iconst pgate iramp iconv pwm_core

* Steer the operating point with every node of the loop: the kit's res_xhigh_po body turns
* negative at kilovolts, and with fewer nodesets ngspice can settle there.
.nodeset v(xdut.vr)={vc} v(otaout)={vc + 0.45} v(gate)={vc + 0.45} v(pgate)={vdd - 0.45}
+ v(xdut.x)=0.4 v(xdut.d1)=0.4 v(xdut.tail)={vc + 0.5} v(xdut.pcas)={vdd - 0.8}
+ v(xbias.nb)=0.5 v(xbias.pb)={vdd - 0.9}

.control
* Rbias's top is judged by its headroom inside the supply, which turns negative on a false
* solution of the kit's res_xhigh_po, and stays at -1 kV if the net is never read.
let rbias_top = -1e3
let rbias_headroom = -1e3
let probed = 0
let regulated = 1

* run both injections at the ends and the middle of the silicon Vcont range
foreach point 0.24 0.4 0.62

  * A false solution is left by starting again 10 uV higher, up to three runs in all: the
  * extracted pwm_core at sf, -40 C, 1.62 V and 0.4 V settled with Rbias's top at 125 kV, and
  * at 0.40001 V on the real point (runs of 2026-12-23).
  let tries = 0
  let settled = 0
  while settled = 0
    let vcnow = $point + tries * 1e-5
    alterparam vc = $&vcnow
    reset
    op
    let top = v(xdut.vr)
    let tries = tries + 1
    if abs(top - vcnow) <= 0.01 | tries >= 3
      let settled = 1
    end
  end

  * keep the point whose Rbias top is nearest a rail
  let headroom = top
  if v(vdd) - top < headroom
    let headroom = v(vdd) - top
  end
  if probed = 0 | headroom < rbias_headroom
    let rbias_headroom = headroom
    let rbias_top = top
    let probed = 1
  end

  * stop if ngspice settled anywhere but the regulated point
  let offset = abs(top - vcnow)
  if offset > 0.01
    echo "ota: no regulated operating point at vcont = $point V"
    let regulated = 0
    break
  end

  * voltage injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1 1g
  let tv = -v(otaout) / v(gate)
  set voltage_plot = $curplot

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1 1g
  let ti = -i(vprobe) / (i(vprobe) + 1)

  * combine the two as the general feedback theorem does
  let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = cph(loop) * 180 / pi
  meas ac gain_low find loop_db at=1
  meas ac unity_hz when loop_db=0 fall=1
  meas ac phase_unity find loop_phase at=unity_hz
  let margin = 180 + phase_unity
  let unity_khz = unity_hz / 1000
  echo "vcont_v = $point"
  echo "loop_gain_db = $&gain_low"
  echo "unity_gain_khz = $&unity_khz"
  echo "phase_margin_deg = $&margin"
end

* Print the point nearest a rail before a stop, so that the row also reads a false point.
echo "rbias_top_v = $&rbias_top"
echo "rbias_headroom_v = $&rbias_headroom"
if regulated = 0
  quit 1
end
.endc
.end
