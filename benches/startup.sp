* PWLL start-up: the start from below, the start from above, or a power-up with VDD ramped
.param period = {1 / refclk_hz} half = {period / 2}

* the sizing's lock Vcont for this REFCLK and the corner's sheet resistance and MiM capacitance,
* as in the lock bench, with the 30 stacked Cramp units of a group and their 0.528 pF of wiring
* (tests/test_lock_bench.py holds it to the sizing)
.param rratio = {sw_sky130_fd_pr__res_xhigh_po_rs / 2000}
.param cratio = {(30 * sw_cap_mim_ca * ((8.75 + sw_cap_mim_dw * 1e6) * (9.47 + sw_cap_mim_dw * 1e6) + (8.75 + sw_cap_mim_dw * 1e6) * (8.75 + sw_cap_mim_dw * 1e6)) + 0.528p) / (30 * 2e-15 * (8.9 * 9.62 + 8.9 * 8.9) + 0.528p)}
.param vlock = {0.4 * refclk_hz / 10000 * rratio * cratio}

* The early stop before the ramp first reaches VREF: Vcont must rise over ten periods by at
* least half of what the start-up floor alone gives, on for half of each period, into Cp
* (terramp/sizing.py: a floor of 2 nA, and Cp of twelve 30 um MiM units and 64 fF of wiring,
* 21.9 pF at tt, so 22.8 mV).
.param ifloor = 2n
.param cpnode = {12 * sw_cap_mim_ca * (30 + sw_cap_mim_dw * 1e6) * (30 + sw_cap_mim_dw * 1e6) + 64f}
.param floorstop = {0.5 * 10 * ifloor * half / cpnode}

* The state of a case, set through the operating point (.ic without uic) with VDD already up,
* because a flip-flop preset does not survive a VDD ramp (design review T4): Vcont at vstart,
* the UP flip-flop set (up = 1) or the DN flip-flop (up = 0), REFCLK high first (high = 1) or
* low, and the internal ramp running from 0 V (ramping = 1) or held (PHI clear). With pup = 1
* VDD and REFCLK ramp from 0 V in 10 us instead, from no preset.
* The cases that CI runs are from below (Vcont 0 V, DN set, REFCLK high) and from above (UP set,
* REFCLK low, the ramp running, Vcont 0.3 V above the corner's lock value at the case's first
* FB); make full sets the other pairings of flip-flop and REFCLK phase through these parameters.
.param below_up = 0 below_high = 1 above_up = 1 above_high = 0
* Each run is one case, so that signoff runs the cases side by side: 0 from below, 1 from above,
* 2 the power-up. A row without `at` runs the start from below.
.param case = 0
* the periods of a case's first run; a case that has neither locked nor failed by then runs again
* for 200 (tests/test_startup_dn_open.py shortens both for a case that the rule ends in period 33)
.param first_periods = 100
.param vstart = 0 up = 0 high = 1 ramping = 0 pup = 0

Vdd vdd 0 pwl(0 {vdd * (1 - pup)} 10u {vdd})
Vphase phase 0 pulse({high} {1 - high} {half} 2n 2n {half - 2n} {period})
Bclk refclk 0 V = v(vdd) * v(phase)
Vref vref 0 1.0
Vover override 0 0
Riconst iconst 0 1e12
Cload ramp 0 {ramp_load}
Xdut vdd 0 refclk vref override iconst ramp fb pwll

* values that the control section reads
Vlock nlock 0 {vlock}
Vfloorstop nfloorstop 0 {floorstop}
Vpairs npairs 0 pwl(0 {below_up} 1 {below_high} 2 {above_up} 3 {above_high} 4 {case}
+ 5 {first_periods})

* A monitor of the lock, which ends a run once ten periods in a row have held the ramp time
* within 1% (the control section judges every period again from the waveforms, and runs a case
* again without the monitor if the two disagree): in each period PHI is sampled where the ramp
* time would be 0.99% of a half period short of half a period and where it would be 0.99% over,
* and the count on mon_cnt (1 V a period) steps up where PHI was high at the first and low at the
* second, and is cleared otherwise. Each sample tracks PHI for the 10 ns before its instant
* (1 ns time constant) and holds on 1 pF; the band is 0.99% so that a sample's settling cannot
* count a period that lies just outside 1%.
.param first = {high * half + (1 - high) * (1 - ramping) * period}
.param band = {0.0099 * half}
Vsa mon_sa 0 pulse(0 1 {first + 1n + half - band - 10n} 1p 1p 10n {period})
Vsb mon_sb 0 pulse(0 1 {first + 1n + half + band - 10n} 1p 1p 10n {period})
Vsc mon_sc 0 pulse(0 1 {first + 1n + half + band + 20n} 1p 1p 10n {period})
Vsd mon_sd 0 pulse(0 1 {first + 1n + half + band + 40n} 1p 1p 10n {period})
Bpre 0 mon_pre I = v(mon_sa) * 1e-3 * (v(xdut.xpd.phi) - v(mon_pre))
Cpre mon_pre 0 1p
Rpre mon_pre 0 1e15
Bpost 0 mon_post I = v(mon_sb) * 1e-3 * (v(xdut.xpd.phi) - v(mon_post))
Cpost mon_post 0 1p
Rpost mon_post 0 1e15
Bheld 0 mon_held I = v(mon_sc) * 1e-3 * (v(mon_cnt) - v(mon_held))
Cheld mon_held 0 1p
Rheld mon_held 0 1e15
Bcnt 0 mon_cnt I = v(mon_sd) * 1e-3 * ((v(mon_pre) > {vdd / 2} && v(mon_post) < {vdd / 2} ? v(mon_held) + 1 : 0) - v(mon_cnt))
Ccnt mon_cnt 0 1p
Rcnt mon_cnt 0 1e15

* breakpoints every 100 ns from 4 us before to 2 us after every REFCLK edge, where the ramp
* starts, the comparator trips near lock and the pump pulses, as in the lock bench's step study
* (doc/pwll.rst); elsewhere the step may grow to 500 ns, not to the lock bench's 2 us. Far from
* lock the comparator trips outside these windows, and with 2 us steps there the DN flip-flop at
* times missed FB, which gave a start from above at tt a boosted UP of a whole half period every
* five periods; 1 us, 500 ns and 200 ns steps followed a run with 20 ns steps over the same six
* periods, 500 ns within 2 mV of Vcont (doc/pwll.rst, "Start-up bench").
Vgrid grid 0 pwl(
+ 0n 0 100n 1 200n 0 300n 1 400n 0 500n 1 600n 0 700n 1 800n 0 900n 1 1000n 0 1100n 1
+ 1200n 0 1300n 1 1400n 0 1500n 1 1600n 0 1700n 1 1800n 0 1900n 1 2000n 0
+ {half - 4u} 0 {half - 3.9u} 1 {half - 3.8u} 0 {half - 3.7u} 1 {half - 3.6u} 0 {half - 3.5u} 1
+ {half - 3.4u} 0 {half - 3.3u} 1 {half - 3.2u} 0 {half - 3.1u} 1 {half - 3u} 0 {half - 2.9u} 1
+ {half - 2.8u} 0 {half - 2.7u} 1 {half - 2.6u} 0 {half - 2.5u} 1 {half - 2.4u} 0 {half - 2.3u} 1
+ {half - 2.2u} 0 {half - 2.1u} 1 {half - 2u} 0 {half - 1.9u} 1 {half - 1.8u} 0 {half - 1.7u} 1
+ {half - 1.6u} 0 {half - 1.5u} 1 {half - 1.4u} 0 {half - 1.3u} 1 {half - 1.2u} 0 {half - 1.1u} 1
+ {half - 1u} 0 {half - 0.9u} 1 {half - 0.8u} 0 {half - 0.7u} 1 {half - 0.6u} 0 {half - 0.5u} 1
+ {half - 0.4u} 0 {half - 0.3u} 1 {half - 0.2u} 0 {half - 0.1u} 1 {half} 0
+ ) r=0
Rgrid grid 0 1meg

.ic v(xdut.vcont)={vstart * (1 - pup)}
+ v(xdut.upq)={vdd * up * (1 - pup)} v(xdut.xpd.ufqb)={vdd * (1 - up) * (1 - pup)}
+ v(xdut.dnq)={vdd * (1 - up) * (1 - pup)} v(xdut.xpd.dfqb)={vdd * up * (1 - pup)}
+ v(xdut.xpd.phi)={vdd * ramping * (1 - pup)} v(xdut.xpd.phib)={vdd * (1 - ramping) * (1 - pup)}
+ v(xdut.xpd.xfu.arm)=0 v(xdut.xpd.xfu.armb)={vdd * (1 - pup)} v(xdut.ramp_int)=0 v(ramp)=0
+ v(mon_pre)=0 v(mon_post)=0 v(mon_held)=0 v(mon_cnt)=0

* the lock bench's nodesets, fitted over start Vcont of 0.35 V to 0.45 V (see there), at the
* case's own start: outside that span only a start for Newton, and every operating point is
* checked for the false solutions they are for
.param tdeg = 27
.param vthn = {sw_vth0_sky130_fd_pr__nfet_01v8 / 0.03} vthp = {sw_vth0_sky130_fd_pr__pfet_01v8 / 0.03}
.include benches/lock_nodesets.inc

* the lock bench's settings (doc/pwll.rst, step study)
.option method = gear trtol = 1 reltol = 1e-4

.control
alterparam tdeg = $temp
let supply = @vdd[pwl]
let vsup = supply[3]
let mid = vsup / 2
let clock = @vphase[pulse]
let half = clock[2]
let period = clock[6]
let vlock = @vlock[dc]
let vref = @vref[dc]
let vabove = vlock + 0.3
let floorstop = @vfloorstop[dc]
let floorstop_mv = floorstop * 1e3
echo "floor_stop_mv = $&floorstop_mv"
let pairs = @vpairs[pwl]
let nmax = 200
let held = 10
* A case runs for first_periods (100; 50 until the res-high crossings needed a second run,
* doc/pwll.rst), and again for 200 if it has neither locked nor failed by then; the runs are
* judged period by period after they end. ngspice can stop a run and resume it, but a run
* resumed after a stop moved Vcont by up to 90 mV or set the DN flip-flop in its first step
* (runs at ss_cold, sf_hot and fs_cold against runs without a stop), so a run stops only where
* it ends: at the floor stop, or at its count of periods.
let stages = vector(2)
let stages[0] = pairs[11]
let stages[1] = nmax

* every variable of the script is made here, before the first analysis, so that it lives in
* the constant plot and keeps its value across the runs
let case = 0
let stage = 0
let decided = 0
let monitor = 1
let lift = 0.1
let failed = 0
let periods = vector(2) * 0
let startv = vector(2) * 0
let up = 0
let high = 0
let ramping = 0
let target = 0
let first = 0
let tries = 0
let sane = 0
let tfloor = 0
let tstop = 0
let last = 0
let count = 0
let bias_mv = 0
let up_pct = 0
let nb_up = 0
let pb_up = 0
let t2 = 0
let tend = 0
let vs = vector(nmax + 2) * 0
let err = vector(nmax + 2) * 0
let firstfb = 0
let inband = 0
let n = 0
let m = 0
let j = 0
let t0 = 0
let t1 = 0
let edge = 0
let e = 0
let rise = 0
let rise_mv = 0
let below = 0
let above = 0
let above_v = 0
let start_err = 0
let probes = 0
let aim = 0
let miss = 0
let lock_ms = 0
* a measure that fails leaves these, which read as a false operating point
let rtop = 1e3
let rmax = 0
let va = 0
let vb = 0
let o1m = -1
let o1p = -1
save v(xdut.vcont) v(xdut.upq) v(xdut.dnq) v(xdut.xpd.phi) v(xdut.xbias.nb) v(xdut.xbias.pb) v(mon_cnt)
+ v(xdut.ramp_int)
+ v(xdut.xcore.vr) v(xdut.xcmp.o1m) v(xdut.xcmp.o1p)

let case = pairs[9]

* --- power-up: VDD and REFCLK (high) ramp from 0 V in 10 us; three periods
if case = 2
  alterparam pup = 1
  alterparam high = 1
  reset
  let tend = 3 * period
  tran 50n $&tend 0 500n
  let t2 = 2 * period
  let tend = tend - 10n
  meas tran upw integ v(xdut.upq) from=$&t2 to=$&tend
  let up_pct = upw / vsup / half * 100
  meas tran nbp find v(xdut.xbias.nb) at=$&tend
  meas tran pbp find v(xdut.xbias.pb) at=$&tend
  let nb_up = nbp
  let pb_up = pbp
  meas tran upend find v(xdut.upq) at=$&tend
  meas tran dnend find v(xdut.dnq) at=$&tend
  meas tran phiend find v(xdut.xpd.phi) at=$&tend
  echo "power-up, flip-flops at the end of the third period: UP $&upend V, DN $&dnend V, PHI $&phiend V"

  * The bias is judged against that of the block started from its operating point, with the
  * start from below's preset; a false solution of res_xhigh_po is met as in the other cases.
  alterparam pup = 0
  let up = pairs[1]
  let high = pairs[3]
  alterparam up = $&up
  alterparam high = $&high
  alterparam ramping = 0
  let tries = 0
  let sane = 0
  while sane = 0
    alterparam vstart = $&target
    reset
    delete all
    tran 50n 1u
    meas tran rtop find v(xdut.xcore.vr) at=0
    meas tran o1m find v(xdut.xcmp.o1m) at=0
    meas tran o1p find v(xdut.xcmp.o1p) at=0
    let sane = 1
    if abs(rtop - target) > 0.1 | o1m < -0.1 | o1p < -0.1 | o1m > vsup + 0.1 | o1p > vsup + 0.1
      let sane = 0
      echo "false operating point: Rbias top at $&rtop V, comparator loads at $&o1m V and $&o1p V, run repeated"
      let tries = tries + 1
      if tries >= 3
        echo "startup: no sane operating point in three runs"
        quit
      end
      let target = target + 10u
    end
  end
  meas tran nbo find v(xdut.xbias.nb) at=0
  meas tran pbo find v(xdut.xbias.pb) at=0
  let bias_mv = abs(nb_up - nbo) * 1e3
  if abs(pb_up - pbo) * 1e3 > bias_mv
    let bias_mv = abs(pb_up - pbo) * 1e3
  end
  echo "case powerup"
  echo "powerup_up_pct = $&up_pct"
  echo "powerup_bias_mv = $&bias_mv"
  if up_pct < 90 | bias_mv > 10
    echo "startup: the power-up case did not start"
  end
end

* --- the start cases: 0 from below, 1 from above
if case < 2
  if case = 0
    let up = pairs[1]
    let high = pairs[3]
    let ramping = 0
    let target = 0
  else
    let up = pairs[5]
    let high = pairs[7]
    let ramping = up
    let target = vabove - lift
  end
  alterparam up = $&up
  alterparam high = $&high
  alterparam ramping = $&ramping
  * a case's first period starts at its first falling REFCLK edge, or at t = 0 where REFCLK
  * starts low with the ramp running
  let first = high * half + (1 - high) * (1 - ramping) * period

  * From above, runs to the rising edge measure how far the preset pulse, boosted from t = 0,
  * moves Vcont by the first FB (design review A4), and the preset is moved against that until
  * the first FB lands within 5 mV of its aim, up to three runs. With the DN flip-flop preset
  * (make full) one run missed by 52 mV, where the pulse's boost depends on where it starts.
  if case = 1
    let probes = 0
    let aim = 1
    while aim = 1
      alterparam vstart = $&target
      reset
      delete all
      let tstop = first + half
      tran 50n $&tstop 0 500n
      let tfb = 0
      meas tran tfb when v(xdut.xpd.phi)=$&mid fall=1 from=1n
      let aim = 0
      if tfb > 0
        meas tran vfb find v(xdut.vcont) at=$&tfb
        let miss = vfb - vabove
        let target = target - miss
        let probes = probes + 1
        if abs(miss) > 0.005 & probes < 3
          let aim = 1
        end
      end
    end
    let lift = vabove - target
    echo "preset lift $&lift V: the case starts from $&target V"
  end

  let stage = 0
  let decided = 0
  let monitor = 1
  while decided = 0
    * A run whose operating point has Rbias's top far from Vcont, or a comparator load's end
    * outside the supply, started from a false solution of the kit's res_xhigh_po, and is
    * repeated from 10 uV higher, up to three times in all.
    let tries = 0
    let sane = 0
    while sane = 0
      alterparam vstart = $&target
      reset
      delete all
      * the floor stop can only fail the case, and the monitor stops a run once ten periods in
      * a row are in the band
      let tfloor = first + 10 * period + 100n
      stop when time > $&tfloor when v(xdut.vcont) < $&floorstop
      if monitor = 1
        stop when v(mon_cnt) > 9.5
      end
      let count = stages[stage]
      let tstop = first + count * period + 100n
      tran 50n $&tstop 0 500n
      meas tran rtop find v(xdut.xcore.vr) at=0
      meas tran o1m find v(xdut.xcmp.o1m) at=0
      meas tran o1p find v(xdut.xcmp.o1p) at=0
      let sane = 1
      if abs(rtop - target) > 0.1 | o1m < -0.1 | o1p < -0.1 | o1m > vsup + 0.1 | o1p > vsup + 0.1
        let sane = 0
        echo "false operating point: Rbias top at $&rtop V, comparator loads at $&o1m V and $&o1p V, run repeated"
        let tries = tries + 1
        if tries >= 3
          echo "startup: no sane operating point in three runs"
          quit
        end
        let target = target + 10u
      end
    end

    * the periods that the run holds up to 1% of a half period past their ramp time of half a
    * period, judged in order; the monitor stops a run in the last of them
    let tend = time[length(time) - 1]
    let last = floor((tend - first - 1.01 * half) / period) + 1
    let firstfb = 0
    let inband = 0
    let n = 1
    while n <= last & decided = 0
      let t0 = first + (n - 1) * period
      let t1 = t0 + period
      let edge = t0 + 1n
      meas tran va find v(xdut.vcont) at=$&t0
      * the period that a stop of the monitor cuts short has no end value; a measure at the very
      * end of a stopped run at times found nothing (a pairing of make full at tt)
      if t1 > tend - 20n
        let t1 = tend - 20n
        let vb = va
      else
        meas tran vb find v(xdut.vcont) at=$&t1
      end
      let m = n - 1
      let vs[$&m] = va
      let vs[$&n] = vb
      let tfb = 0
      meas tran tfb when v(xdut.xpd.phi)=$&mid fall=1 from=$&edge to=$&t1
      * PHI cleared with the internal ramp still far below VREF is no crossing (the forced FB
      * of design review S1 clears it at the falling edge)
      if tfb > edge
        meas tran rmax max v(xdut.ramp_int) from=$&edge to=$&tfb
        if rmax < 0.5 * vref
          let tfb = 0
        end
      end
      if tfb > edge
        let e = (tfb - edge) / half * 100 - 100
        if firstfb = 0
          let firstfb = n
          meas tran vfb find v(xdut.vcont) at=$&tfb
          let startv[$&case] = vfb
        end
      else
        * no crossing in the period: the ramp overflowed, an error of at least +100%
        let e = 100
      end
      let err[$&n] = e
      echo "case $&case period $&n: Vcont $&va V to $&vb V, ramp time error $&e %"
      if firstfb = 0
        if n >= 10
          let j = n - 10
          let rise = vb - vs[$&j]
          if rise < floorstop
            let rise_mv = rise * 1e3
            echo "startup: case $&case stopped early in period $&n: Vcont rose $&rise_mv mV in ten periods before the ramp first reached VREF"
            let failed = 1
            let decided = 1
          end
        end
      else
        if abs(e) <= 1
          let inband = inband + 1
          if inband >= held
            let periods[$&case] = n - held + 1
            let decided = 1
          end
        else
          let inband = 0
          * A loop rests when neither its error nor Vcont's distance from the lock value has
          * shrunk by 10% in five periods. The distance is there because above about 0.9 V at
          * ss, -40 C and 1.62 V the follower runs out of headroom and the ramp time stands
          * still while Vcont falls 40 mV a period (the start from above at ss_cold_rc_high at
          * 11,817 Hz, doc/pwll.rst), which the error alone read as a loop at rest.
          if n - 5 >= firstfb
            let j = n - 5
            if abs(e) > 0.9 * abs(err[$&j]) & abs(vb - vlock) > 0.9 * abs(vs[$&j] - vlock)
              echo "startup: case $&case stopped early in period $&n: ramp time error $&e % outside the 1% band and shrunk by less than 10% in five periods, as has Vcont's distance from the lock value"
              let failed = 1
              let decided = 1
            end
          end
        end
      end
      let n = n + 1
    end
    if failed = 1
      let decided = 1
    end
    if decided = 0 & monitor = 1 & tend < tstop - 1u
      echo "case $&case: the lock monitor ended the run before the periods held ten in the band; run again without it"
      let monitor = 0
    else
    if decided = 0
      if stage = 1
        echo "startup: case $&case not locked in $&nmax periods"
        let failed = 1
        let decided = 1
      else
        let m = stages[0]
        echo "case $&case undecided after $&m periods: run again for $&nmax"
        let stage = 1
      end
    end
    end
  end
end

if failed = 0 & case = 0
  let below = periods[0]
  let lock_ms = below * 0.1
  echo "case from_below"
  echo "start_v = 0"
  echo "lock_periods = $&below"
  echo "lock_time_ms = $&lock_ms"
end
if failed = 0 & case = 1
  let above = periods[1]
  let above_v = startv[1]
  let start_err = (above_v - vabove) * 1e3
  let lock_ms = above * 0.1
  echo "case from_above"
  echo "start_v = $&above_v"
  echo "start_error_mv = $&start_err"
  echo "lock_periods = $&above"
  echo "lock_time_ms = $&lock_ms"
end
.endc
.end
