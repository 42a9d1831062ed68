* PWLL lock: the equilibrium of Vcont over one closed-loop period, and the locked period's figures
.param vstart = 0.4
.param period = {1 / refclk_hz} half = {period / 2} fall = 1u

* the sizing's lock Vcont for this REFCLK and the corner's sheet resistance and MiM capacitance
* (0.4 V at 10 kHz with typical Rbias and Cramp, whose 30 stacked units a group scale with the
* corner and whose 0.528 pF of wiring does not; tests/test_lock_bench.py holds it to the sizing)
.param rratio = {sw_sky130_fd_pr__res_xhigh_po_rs / 2000}
.param cratio = {(30 * sw_cap_mim_ca * ((8.75 + sw_cap_mim_dw * 1e6) * (9.47 + sw_cap_mim_dw * 1e6) + (8.75 + sw_cap_mim_dw * 1e6) * (8.75 + sw_cap_mim_dw * 1e6)) + 0.528p) / (30 * 2e-15 * (8.9 * 9.62 + 8.9 * 8.9) + 0.528p)}
.param vlock = {0.4 * refclk_hz / 10000 * rratio * cratio}

Vdd vdd 0 {vdd}
Vref vref 0 1.0
Vclk refclk 0 pulse({vdd} 0 {fall} 2n 2n {half - 2n} {period})
Vover override 0 0
Riconst iconst 0 1e12
Cload ramp 0 {ramp_load}
Xdut vdd 0 refclk vref override iconst ramp fb pwll
Vlock lock 0 {vlock}

* A mismatch sample starts where the typical run found the lock, relative to the sizing's value,
* and takes its first step with the typical loop_factor, so it needs one or two runs, not three.
.include benches/lock_typical.inc
Vsample sample 0 {mc_mm_switch}
Vtypical typical 0 {typical_offset}
Vfactor factor 0 {typical_factor}

* breakpoints every 100 ns from 0.1 us before to 1 us after the falling edge, and from 4 us
* before to 2 us after the rising edge, where the ramps start, the comparator trips and the
* pump pulses; elsewhere the step may grow to 2 us (doc/pwll.rst, step study)
Vgrid1 grid1 0 pwl(
+ 0n 0 100n 1 200n 0 300n 1 400n 0 500n 1 600n 0 700n 1 800n 0 900n 1 1000n 0 1100n 1
+ ) td={fall - 100n}
Vgrid2 grid2 0 pwl(
+ 0n 0 100n 1 200n 0 300n 1 400n 0 500n 1 600n 0 700n 1 800n 0 900n 1 1000n 0 1100n 1
+ 1200n 0 1300n 1 1400n 0 1500n 1 1600n 0 1700n 1 1800n 0 1900n 1 2000n 0 2100n 1 2200n 0 2300n 1
+ 2400n 0 2500n 1 2600n 0 2700n 1 2800n 0 2900n 1 3000n 0 3100n 1 3200n 0 3300n 1 3400n 0 3500n 1
+ 3600n 0 3700n 1 3800n 0 3900n 1 4000n 0 4100n 1 4200n 0 4300n 1 4400n 0 4500n 1 4600n 0 4700n 1
+ 4800n 0 4900n 1 5000n 0 5100n 1 5200n 0 5300n 1 5400n 0 5500n 1 5600n 0 5700n 1 5800n 0 5900n 1
+ 6000n 0
+ ) td={fall + half - 4u}
Rgrid1 grid1 0 1meg
Rgrid2 grid2 0 1meg

* Each run starts with REFCLK high, both flip-flops clear and PHI clear (the internal ramp held
* at 0 V), as in a locked period; the op of the latches alone can land on a metastable PHI.
* The nodesets include every joint of Rbias's serpentine: without them gmin stepping at times
* ended on a false solution of the kit's res_xhigh_po with Rbias's top at 130 kV.
.ic v(xdut.vcont)={vstart} v(xdut.upq)=0 v(xdut.xpd.ufqb)={vdd} v(xdut.xpd.xfu.arm)=0 v(xdut.xpd.xfu.armb)={vdd}
+ v(xdut.dnq)=0 v(xdut.xpd.dfqb)={vdd} v(xdut.xpd.phi)=0 v(xdut.xpd.phib)={vdd}
.nodeset v(xdut.xcore.vr)={vstart} v(xdut.gate)={vstart + 0.45} v(xdut.pgate)={vdd - 0.45}
+ v(xdut.xbias.nb)=0.5 v(xdut.xbias.pb)={vdd - 0.9} v(xdut.xpump.vdum)={vstart} v(xdut.ifloor)={vdd - 0.7}
+ v(xdut.xpump.nref)=0.4 v(xdut.xcore.x)=0.3 v(xdut.xcore.d1)=0.3 v(xdut.xcore.tail)={vstart + 0.4}
+ v(xdut.xcore.pcas)={vdd - 0.55} v(xdut.xcore.xin)={vdd - 0.15} v(xdut.xcmp.o1m)={vdd - 0.45}
+ v(xdut.xcmp.o1p)={vdd - 0.45}
+ v(xdut.xcore.xrb.n1)={vstart * 5 / 6} v(xdut.xcore.xrb.n2)={vstart * 4 / 6} v(xdut.xcore.xrb.n3)={vstart * 3 / 6} v(xdut.xcore.xrb.n4)={vstart * 2 / 6}
+ v(xdut.xcore.xrb.n5)={vstart * 1 / 6}

* These hand nodesets start the runs that fit the generated ones, which follow and override
* them: every inner node at a fit in the start Vcont, VDD, temperature and sheet resistance.
* With the hand ones alone, about one operating point in seventy ran into the negative
* resistance that the kit's res_xhigh_po model reaches at about 1.8 kV a segment, and ngspice
* reported "out of range for ^" (doc/pwll.rst, "Operating point of the lock bench").
.param tdeg = 27
.param vthn = {sw_vth0_sky130_fd_pr__nfet_01v8 / 0.03} vthp = {sw_vth0_sky130_fd_pr__pfet_01v8 / 0.03}
.include benches/lock_nodesets.inc

* trtol = 1 as in the pd bench: with the default the flip-flops' reset was stepped over and UP
* stayed set for a whole half period. reltol = 1e-4: with the default, about one run in fifteen
* either stepped the DN flip-flop over when FB came within a few ns of the rising edge, or
* started from a false operating point with Rbias at 130 kV.
.option method = gear trtol = 1 reltol = 1e-4

.control
* the temperature of the run, for the generated nodesets
alterparam tdeg = $temp
let clock = @vclk[pulse]
let fall = clock[2]
let period = clock[6]
let half = period / 2
let start = fall - 100n
let stop = fall + period - 100n
let edge = fall + 1n
let mid = @vdd[dc] / 2
let reference = @vref[dc]

* search: the first run at the sizing's lock point, the second a step away, then up to three
* secant steps
let runs = 5
let tolerance = 100u
let trial = vector(5) * 0
let change = vector(5) * 0
let next = @vlock[dc]
let sample = @vsample[dc]
let measured = 1
if sample > 0.5
  let next = @vlock[dc] + @vtypical[dc]
end
let offset = 0
let found = 0
let k = 0
while k < runs
  let target = next + offset

  * A run whose operating point has Rbias's top far from Vcont, or a comparator load's end
  * outside the supply, started from a false solution of the kit's res_xhigh_po (Rbias at
  * about 100 kV, or the first stage of the comparator at -1 V), and is repeated from 10 uV
  * higher, up to three times in all.
  let tries = 0
  let sane = 0
  while sane = 0
    alterparam vstart = $&target
    reset
    tran 50n $&stop 0 2u
    meas tran rtop find v(xdut.xcore.vr) at=0
    meas tran o1m find v(xdut.xcmp.o1m) at=0
    meas tran o1p find v(xdut.xcmp.o1p) at=0
    let low = o1m
    if o1p < low
      let low = o1p
    end
    let high = o1m
    if o1p > high
      let high = o1p
    end
    if abs(rtop - target) < 0.1 & low > -0.1 & high < @vdd[dc] + 0.1
      let sane = 1
    else
      echo "false operating point: Rbias top at $&rtop V, comparator loads at $&o1m V and $&o1p V, run repeated"
      let tries = tries + 1
      if tries >= 3
        break
      end
      let target = target + 10u
    end
  end
  if sane = 0
    break
  end
  let tfb = 0
  meas tran va find v(xdut.vcont) at=$&start
  meas tran vb find v(xdut.vcont) at=$&stop
  meas tran tfb when v(xdut.xpd.phi)=$&mid fall=1 from=$&edge
  meas tran top max v(ramp) from=$&fall to=$&stop
  meas tran idd avg i(vdd) from=$&start to=$&stop
  meas tran upw integ v(xdut.upq) from=$&start to=$&stop
  meas tran dnw integ v(xdut.dnq) from=$&start to=$&stop
  let trial[$&k] = va
  let change[$&k] = vb - va
  let offset = target - va
  let delta = (vb - va) * 1e6
  echo "search_vcont_v = $&va"
  echo "search_change_uv = $&delta"

  if k = 0 & sample > 0.5
    let slope = @vfactor[dc] - 1
    let distance = change[0] / slope
    if abs(distance) < tolerance
      let found = 1
      let measured = 0
      break
    end
    let next = va - distance
  end
  if k = 0 & sample < 0.5
    * step towards the equilibrium that a contraction of 0.93 a period puts it at, 2 mV to 100 mV
    let step = abs(change[0]) / 0.07
    if step < 2m
      let step = 2m
    end
    if step > 100m
      let step = 100m
    end
    if change[0] < 0
      let step = -step
    end
    let next = va + step
  end
  if k > 0
    let previous = k - 1
    let slope = (change[$&k] - change[$&previous]) / (trial[$&k] - trial[$&previous])
    if slope = 0
      break
    end
    let distance = change[$&k] / slope
    if abs(distance) < tolerance
      let found = 1
      break
    end
    let next = va - distance
  end
  let k = k + 1
end

if found = 1
  let factor = 1 + slope
  let peak_pct = (top / reference - 1) * 100
  let supply = -idd * 1e6
  echo "vcont_v = $&va"
  if measured = 1
    echo "loop_factor = $&factor"
  else
    echo "the sample lay within the tolerance at its first run: no loop_factor of its own"
  end
  echo "peak_error_pct = $&peak_pct"
  echo "supply_current_ua = $&supply"

  * the UP and DN time of the locked period, whichever is longer: it must stay well under the
  * boost delay tb
  let widest = upw
  if dnw > widest
    let widest = dnw
  end
  let widest_ns = widest / @vdd[dc] * 1e9
  echo "widest_pulse_ns = $&widest_ns"

  * FB is a pulse of about a nanosecond, because the comparator is reset as soon as the DN
  * flip-flop has taken it, so its edge is read where PHI is cleared, two gate delays later
  if tfb > edge
    let ramp_pct = (tfb - edge) / half * 100 - 100
    echo "ramp_time_error_pct = $&ramp_pct"
  else
    echo "no FB edge in the locked period"
  end
else
  echo "lock search did not converge in $&runs runs"
end
.endc
.end
