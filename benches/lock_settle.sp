* PWLL settling over 20 closed-loop periods from 20 mV above the lock bench's equilibrium
.param vfound = 0.4 offset = 20m
.param vstart = {vfound + offset}
.param period = {1 / refclk_hz} half = {period / 2} fall = 1u

Vdd vdd 0 {vdd}
Vref vref 0 1.0
Vclk refclk 0 pulse({vdd} 0 {fall} 2n 2n {half - 2n} {period})
Vover override 0 0
Riconst iconst 0 1e12
Cload ramp 0 {ramp_load}
Xdut vdd 0 refclk vref override iconst ramp fb pwll
Vfound found 0 {vfound}

* the lock bench's start state, with Vcont 20 mV above the equilibrium that it found
.ic v(xdut.vcont)={vstart} v(xdut.upq)=0 v(xdut.xpd.ufqb)={vdd} v(xdut.xpd.xfu.arm)=0 v(xdut.xpd.xfu.armb)={vdd}
+ v(xdut.dnq)=0 v(xdut.xpd.dfqb)={vdd} v(xdut.xpd.phi)=0 v(xdut.xpd.phib)={vdd}
.nodeset v(xdut.xcore.vr)={vstart} v(xdut.gate)={vstart + 0.45} v(xdut.pgate)={vdd - 0.45}
+ v(xdut.xbias.nb)=0.5 v(xdut.xbias.pb)={vdd - 0.9} v(xdut.xpump.vdum)={vstart} v(xdut.ifloor)={vdd - 0.7}
+ v(xdut.xpump.nref)=0.4 v(xdut.xcore.x)=0.3 v(xdut.xcore.d1)=0.3 v(xdut.xcore.tail)={vstart + 0.4}
+ v(xdut.xcore.pcas)={vdd - 0.55} v(xdut.xcore.xin)={vdd - 0.15} v(xdut.xcmp.o1m)={vdd - 0.45}
+ v(xdut.xcmp.o1p)={vdd - 0.45}
+ v(xdut.xcore.xrb.n1)={vstart * 5 / 6} v(xdut.xcore.xrb.n2)={vstart * 4 / 6} v(xdut.xcore.xrb.n3)={vstart * 3 / 6} v(xdut.xcore.xrb.n4)={vstart * 2 / 6}
+ v(xdut.xcore.xrb.n5)={vstart * 1 / 6}
* the lock bench's fitted nodesets, which follow and override the hand ones
.param rratio = {sw_sky130_fd_pr__res_xhigh_po_rs / 2000}
.param tdeg = 27
.param vthn = {sw_vth0_sky130_fd_pr__nfet_01v8 / 0.03} vthp = {sw_vth0_sky130_fd_pr__pfet_01v8 / 0.03}
.include benches/lock_nodesets.inc

* a plain 50 ns step everywhere, unlike the lock bench's breakpoint windows, so that the two
* runs share no step settings
.option method = gear trtol = 1 reltol = 1e-4

.control
let clock = @vclk[pulse]
let fall = clock[2]
let period = clock[6]
let stop = fall + 20 * period
alterparam tdeg = $temp
reset
tran 50n $&stop 0 50n

* a false operating point of Rbias (see the lock bench) leaves the figures out
meas tran rtop find v(xdut.xcore.vr) at=0
let start = @vfound[dc] + 20m
if abs(rtop - start) < 0.1
  let found = @vfound[dc]
  echo "found_vcont_v = $&found"
  let k = 0
  while k <= 20
    let at = fall - 100n + k * period
    meas tran vk find v(xdut.vcont) at=$&at
    echo "settle_vcont_v = $&vk"
    let k = k + 1
  end
else
  echo "false operating point: Rbias top at $&rtop V"
end
.endc
.end
