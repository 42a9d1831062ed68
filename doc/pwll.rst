Compensated ramp
================

The ramp generator is a pulse-width-locked loop (PWLL) after *PVT Compensation for
Single-Slope Measurement Systems* (section 2.2 and chapter IV). An OTA and a source follower
force the loop voltage Vcont across Rbias, and a 1:1:1 mirror copies Ibias = Vcont / Rbias into
an internal ramp and a converter ramp, each on a 10 pF Cramp. The loop moves Vcont until the
internal ramp reaches VREF in exactly half the REFCLK period, so the converter ramp, which runs
for the whole REFCLK low time on the same mirror, peaks at VREF whatever Rbias, Cramp and the
mirror do over process, supply and temperature.

The sizing turns the specification into device values, and the PWM core, the comparator, the
bias generator, the phase detector with the ramp logic, and the charge pump are signed off on
their schematics. The block's top level, its layout and the closed-loop benches are described
under `Parts not built yet`_.

Sizing
------

terramp/sizing.py works from REFCLK (10 kHz), VREF (1.0 V), Cramp (10 pF), the nominal Vcont
of 0.4 V and a loop crossover of REFCLK/100. It uses equations 5 to 8 of the thesis for Iramp,
Rbias and the PWM gain K, and the product of equations 4 and 8, abs(K) Ip / (T Cp s), for the
open-loop gain. Equations 9 and 14 are printed without the period T, so they are not used.
The pump current is a 1:20 copy of the locked Ibias plus a start-up floor of 2 nA, and Cp is
the nearest whole grid of 30 um units to the capacitance that this pump current needs for
the crossover. Cramp is drawn in groups of five units, so that the cramp_cut fault can remove
exactly a fifth.

The capacitances are the node values that Magic extracts (units and their metal4 wiring),
because every row is judged on the extracted netlist. ngspice drops the temperature
coefficient of res_xhigh_po, so the Vcont range is given both as the kit's tc1 and tc2 put it
on silicon and as ngspice simulates it. The table below is written by
``python -m terramp sizing`` into doc/pwll_sizing.rst, and a test fails when the committed
table differs from the code.

.. include:: pwll_sizing.rst

The second table gives the lock Vcont at every corner of the PWLL configurations, which the
start from above of the startup bench will take (0.3 V above it), and the early stop of the
start from below: twice the time that the floor alone, on for half of each period, needs to
charge Cp to the level of equation 15. The two corners that end in rdrift scale REFCLK by the
resistor drift that ngspice drops, so the simulated loop sits at its silicon Vcont there.

PWM core
--------

The PWM core (xschem/pwm_core.sch) holds the OTA, the follower, Rbias and the cascoded
mirror. The OTA output and the follower gate are separate ports, which the top level joins,
so that the ota bench can open the loop between them.

The OTA is a two-stage Miller amplifier. Its input pair is diffpair_plvt_ota (pfet_01v8_lvt,
four fingers of W = 1 um and L = 4 um on each side) with the inverting input on Rbias and the
non-inverting input on Vcont. The first-stage load and the second stage are nfet_01v8_lvt of
W = 4 um and L = 2 um, three of them in the second stage for three times the current at the
same density. A 15 um cap_mim_m3_1 (0.46 pF) compensates it, with its top plate on the
high-impedance first-stage output. The tail (0.2 uA) and the second stage (0.3 uA) are
pfet_01v8 copies of the bias current that comes in on IBOTA (0.1 uA).

Note that the n-well of the input pair is tied to VDD, not to the tail. The body effect
raises the pair's source-gate voltage by about 0.15 V, which keeps the pair saturated at a
common mode of 0.24 V. With the well on the tail, the pair went into triode at fs, 125 C and
1.62 V, the loop gain at Vcont = 0.24 V fell to 35 dB and follow_error reached -3.6 mV.

The follower is an nfet_01v8_lvt of W = 4 um and L = 1 um, and Rbias is res_rbias, 14
segments of res_xhigh_po at 0.35 um solved for the Rbias of the sizing. The mirror is
mirror_plvt_pwll (pfet_01v8_lvt, four fingers of W = 20 um and L = 20 um for each branch,
1,600 um2 for each output) with pfet_01v8_lvt cascodes of W = 40 um and L = 2 um. The cascode
gate comes from a pfet_01v8_lvt diode of W = 0.42 um and L = 20 um, fed with about 30 nA by an
nfet copy of the first-stage load. It holds each mirror device about 0.2 V to 0.3 V from
VDD, so the input and the outputs see the same drain voltage and the output current no
longer depends on the ramp voltage. Without the cascodes, the output current fell by 5.7%
from 0 V to 1.0 V on the ramp at tt.

With OVERRIDE high the follower gate is pulled to VSS and ICONST is switched onto the mirror
input, so the ramps take their current from ICONST (constant-current mode). The OTA second
stage then sources its 0.3 uA into the pull-down.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - VCONT
     - input
     - Loop voltage, 0.24 V to 0.62 V on silicon (a gate only)
   * - IBOTA
     - input
     - OTA bias, 0.1 uA drawn out of the pin
   * - OTAOUT
     - output
     - OTA output, joined to GATE at the top level
   * - GATE
     - input
     - Follower gate
   * - OVERRIDE
     - input
     - High selects constant-current mode
   * - ICONST
     - input
     - Mirror current in constant-current mode, 0.2 uA drawn out of the pin
   * - PGATE
     - output
     - Mirror gate, for the pump's 1:20 copy of Ibias
   * - IRAMP, ICONV
     - output
     - Internal and converter ramp currents, to 1.0 V at 1.62 V supply

Figures
~~~~~~~

``signoff run signoff/pwll.toml`` runs the ota and pwm benches on the schematics of the PWM
core and the bias generator (which gives the OTA its 0.1 uA) with the extracted primitives
around them, at the five corners of the specification. The figures below come from that run on
the build of the commit that added the comparator and the bias generator. The loop
is probed at Vcont of 0.24 V, 0.4 V and 0.62 V, and each cell of the first table gives the
lowest and highest of the three.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain (dB)
     - Unity gain (kHz)
     - Phase margin (deg)
     - follow_error (mV)
     - T2 at 0.4 V (us)
   * - tt, 27 C, 1.8 V
     - 70.5 to 72.2
     - 432 to 461
     - 73.4 to 74.0
     - -0.16 to -0.06
     - 50.04
   * - ss, -40 C, 1.62 V
     - 70.4 to 71.9
     - 382 to 398
     - 73.6 to 73.8
     - -0.16 to -0.07
     - 50.05
   * - ff, 125 C, 1.98 V
     - 69.9 to 72.1
     - 487 to 534
     - 72.4 to 73.3
     - -0.15 to -0.06
     - 49.20
   * - sf, 125 C, 1.62 V
     - 70.3 to 71.9
     - 455 to 497
     - 72.3 to 73.1
     - -0.15 to -0.05
     - 49.99
   * - fs, -40 C, 1.98 V
     - 70.4 to 72.3
     - 444 to 465
     - 73.1 to 73.4
     - -0.16 to -0.06
     - 50.01

At tt the five T2 points lie +0.08% to +0.09% from equation 7 with the sizing's Rbias and
Cramp (pwm_formula allows 5%), and the slope between 0.39 V and 0.41 V lies +0.15% from K
(pwm_gain, an own row, allows 10%). That slope is the second simulation that holds the K of
the sizing. At ff, 125 C the ramps run about 1.7% fast, because the mirror's source-gate
voltage there (about 0.19 V) is too small for the input cascode to stay saturated. Both
outputs are equally fast, so the loop absorbs it.

Crossings
~~~~~~~~~

``make crossings`` also runs the PWM core, comparator and bias benches on
signoff/crossings/pwll_cross.toml, with slow and
cold, fast and hot at 1.62 V, each with res and cap both high and both low, sf cold, fs hot
and the two corners with scaled REFCLK. In its run on the build of the commit that added the
comparator and the bias generator, follow_error stayed between -0.17 mV and -0.06 mV, the
unity-gain frequency at or above 297 kHz (ss, -40 C with res and cap high), the comparator
delay at or below 128 ns (the same corner, where the high resistor lowers every bias current)
and bias_start at or below 14.4 us. The ramp_time, converter_peak and startup_lock rows of that
configuration wait for their benches, so the run ends in FAIL. The loop gain stayed at or above
66.7 dB and the phase margin at or above 71.9 deg. The fs hot crossing is the one
that showed the input pair going into triode before its n-well was tied to VDD.

Comparator
----------

The comparator (xschem/comparator.sch) ends the internal ramp when it reaches VREF. Its delay at
the ramp's slope of 20 mV/us is the largest systematic term of the converter peak, and its
offset the second largest random one, so it is a chain of three gain stages and a push stage,
with about 0.3 uA in each.

The first stage is diffpair_n_comp (nfet_01v8, four fingers of W = 4 um and L = 1 um on each
side) with res_cmpload (3.2 Mohm of res_xhigh_po) on each side. The bias current is
proportional to absolute temperature over the bias resistor, so the drop across a load (about
0.45 V at 27 C) is proportional to absolute temperature whatever the resistor corner, and the
stage gain, about 12, does not move with temperature. Poly loads match far better than lvt pfet
diodes, which is what holds the offset sigma near 2.4 mV (see N8 in the design review). The
second stage is an nfet_01v8_lvt pair (W = 1 um, L = 0.5 um) with pfet_01v8_lvt diode loads,
and the third a pfet_01v8_lvt pair (W = 0.5 um, L = 0.5 um) into an nfet mirror. The third
stage drives an nfet whose current density is that of the mirror, against a 0.1 uA pfet
source, so the trip point lies at zero input by construction and the edge that matters is
driven by a device that is turned on. A NOR gate with COMP_RESET gives B.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - INP, INN
     - input
     - Ramp and VREF, common mode 1.0 V (gates only)
   * - ICN
     - input
     - Bias current of the nfet tails, 0.1 uA into the pin
   * - ICP
     - input
     - Bias current of the pfet tails, 0.1 uA out of the pin
   * - RESET
     - input
     - COMP_RESET, high holds B low
   * - B
     - output
     - High when INP is above INN

``benches/comparator.sp`` feeds the comparator from the bias generator, and a second copy from
the same currents scaled by the drift that the kit's tc1 and tc2 give the bias resistor at the
corner's temperature, which ngspice drops. It prints delay_ns for both (a 20 mV/us ramp through
VREF to the rising output, on a 2 ns time step), reset_b_v and supply_ua.
``benches/comparator_trip.sp`` holds the same two comparators on a 0.25 mV/us ramp and prints
offset_mv, offset_silicon_mv and hysteresis_mv, and it alone runs the 30 mismatch samples. The
figures come from ``signoff run signoff/pwll.toml`` on the build of the commit that added the
comparator, in which one bench held both ramps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay (ns), model and silicon drift
     - Offset (mV)
     - Hysteresis (mV)
     - Supply (uA)
   * - tt, 27 C, 1.8 V
     - 93.8, 93.4
     - +0.001
     - 0.10
     - 0.97
   * - ss, -40 C, 1.62 V
     - 102.5, 111.9
     - +0.003
     - 0.10
     - 0.71
   * - ff, 125 C, 1.98 V
     - 86.3, 77.8
     - -0.001
     - 0.09
     - 1.43
   * - sf, 125 C, 1.62 V
     - 88.3, 78.3
     - +0.004
     - 0.09
     - 1.28
   * - fs, -40 C, 1.98 V
     - 97.3, 105.4
     - -0.002
     - 0.10
     - 0.79

The offset sigma over 30 fixed-seed samples at tt is 2.36 mV against the own limit of 3 mV, and
150 ns bounds the delay. At tt the ramp delay was also compared with two step responses
(tests/test_comparator_step.py): steps of 10 mV and 20 mV from half a millivolt below VREF took
27.9 ns and 23.2 ns, which a chain of equal poles scales to 71 ns at the ramp's slope against
the 93.8 ns of the bench.

Bias generator
--------------

The bias generator (xschem/biasgen.sch) is a beta multiplier in weak inversion: two pfet_01v8
of W = 1 um and L = 4 um over nfet_01v8 of W = 2 um and L = 2 um in a ratio of 1 to 8, with
res_biasgen (1.47 Mohm) under the wide side. Its core current, n (kT/q) ln 8 over the
resistor, is about 47 nA at tt. A start-up device injects current while a node Q is high. Q is
pulled up by three long pfets gated by the core's nMOS gate (NB), so that they are weak once
the core runs, and held low by an nfet of the core's own size and threshold once the core
carries current. A low-threshold device there turned off the start-up before the core carried
any current at ss, -40 C (N9 in the design review).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - ICN
     - output
     - 0.1 uA sourced into the comparator's nfet bias diode
   * - ICP
     - output
     - 0.1 uA sunk from the comparator's pfet bias diode
   * - IOTA
     - output
     - 0.1 uA sunk from the PWM core's IBOTA
   * - IFLOOR
     - output
     - 2 nA sunk from the pump's reference, the start-up floor of the sizing

The floor is a sink on the core's nMOS gate through two nfets of W = 0.42 um and L = 10 um in
series. A pfet copy through a long stack loaded the pMOS gate and took about 40 us to settle at
ss, -40 C, so the pump must take its floor as a sink.

``benches/bias.sp`` ramps VDD from 0 V in 10 us with every node of the core at 0 V and no
operating point, loads each output with a diode like the one it feeds, and writes the four
currents. ``python -m terramp post-bias`` prints start_us, the time after which every output
stays within 5% of its final value, or the end of the run when a current ends below a quarter
of its design value.

.. list-table::
   :header-rows: 1

   * - Corner
     - start_us
     - ICN, ICP, IOTA (uA)
     - IFLOOR (nA)
     - Supply (uA)
   * - tt, 27 C, 1.8 V
     - 11.3
     - 0.095, 0.100, 0.099
     - 2.07
     - 0.26
   * - ss, -40 C, 1.62 V
     - 14.1
     - 0.072, 0.072, 0.071
     - 1.68
     - 0.15
   * - ff, 125 C, 1.98 V
     - 11.3
     - 0.129, 0.142, 0.141
     - 2.57
     - 0.51
   * - sf, 125 C, 1.62 V
     - 10.7
     - 0.124, 0.130, 0.130
     - 2.58
     - 0.31
   * - fs, -40 C, 1.98 V
     - 11.6
     - 0.076, 0.082, 0.081
     - 1.60
     - 0.27

The supply figure includes the ICN current that the bias generator sources into the
comparator. The PWM core's ota and pwm benches also take their OTA bias from IOTA.

Phase detector and ramp logic
-----------------------------

pd_logic (xschem/pd_logic.sch) holds the phase detector and the asynchronous logic that runs the
internal ramp. Every gate is drawn at transistor level from inv1, nor2, nor3 and nand2, and the
two flip-flops are edgeff cells: ARM is set while the clock is low and cleared by reset, and Q
is set by the clock going high while ARM is set, so Q sets once for each rising edge and a
reset that arrives while the clock is high holds. The reset of a flip-flop also holds its set
node low. The detector's reset is self-timed: it is asked for while the QB outputs of both
flip-flops are low, so it lasts until the first of them has latched clear, and five gate delays
more, in which the other and both ARM nodes have cleared too (N10 and N14 in the design review).

The falling REFCLK edge starts a pulse CLR, which lasts until a copy of REFCLK delayed by
res_biasgen and a 0.46 pF MiM capacitor has followed (327 ns to 381 ns over the CI corners and 268 ns to 487 ns over the crossings).
CLR clears both flip-flops, sets PHI and holds both ramps at 0 V, so both start together at its
end. FB clocks the DN flip-flop directly, and CLR holds that flip-flop reset, so an FB edge
during CLR is lost and a crossing of the previous ramp never counts in the new period. An FB
that is still high when CLR ends makes no new edge either: the flip-flop arms only once FB has
gone low. PHI is cleared when the DN flip-flop sets, not by FB itself, for the same reason.

.. list-table::
   :header-rows: 1

   * - Event
     - Action
   * - REFCLK falls
     - CLR: both flip-flops held reset (FB blanked), PHI set, both ramps held at 0 V
   * - CLR ends
     - both ramps start
   * - REFCLK rises
     - UP set, converter ramp reset until the next falling edge
   * - FB rises after CLR, from low
     - DN set, and DN clears PHI: internal ramp discharged, COMP_RESET asserted
   * - UP and DN both set
     - both cleared; the reset holds until one has latched clear, and five gate delays more
   * - No FB before the next falling edge
     - UP stays on for the whole high half, then CLR clears it

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - REFCLK
     - input
     - 10 kHz reference
   * - B
     - input
     - Comparator output
   * - OVERRIDE
     - input
     - High holds UP and DN off
   * - FB
     - output
     - B buffered
   * - UPON, UPOFF, DNON, DNOFF
     - output
     - Pump steering, both polarities
   * - DISCH
     - output
     - Discharges the internal Cramp while PHI is low and during CLR
   * - CONVRST
     - output
     - Resets the converter ramp while REFCLK is high and during CLR
   * - COMPRST
     - output
     - COMP_RESET, while PHI is low

``benches/pd.sp`` drives REFCLK and B and integrates UPON and DNON over each period. The cases
are FB 3 us early, 4 us late, missing, 50 ns after the falling edge and held high for 1 us, so
that it outlasts CLR at every corner, and 2 us after the falling edge, and four
more instances that power up with the UP or the DN flip-flop set, with REFCLK high or low, and
no FB. Each case defines its UP and DN widths, and in ``signoff run signoff/pwll.toml`` every
width lies within -1.0 ns to +10.9 ns of them at the CI corners, against an own limit of 100 ns;
``signoff sim signoff/crossings/pwll_cross.toml pd`` gives -1.5 ns to +11.2 ns over the nine
crossings. The largest errors are at the hot corners, where an off output sits about 0.15 mV
above VSS by leakage, which the integral over a window of about 100 us counts as about 8 ns. The planted fault
tests/faults/pd_forced_fb.patch takes the falling-edge clear off and forces an FB edge on
overflow, and the power-up cases must then fail.

The bench steps at most 50 ns. Runs of it at tt, ss_cold and ff_hot with time steps of 20 ns,
50 ns and 200 ns (2026-12-22, outside CI) gave every width error within 0.02 ns of each other
and blanking figures within 18 ns; at ss_cold the blanking read 370.7 ns, 381.4 ns and 388.4 ns,
so the 50 ns step of the sign-off run reads it up to 7 ns short of the finer step.

Charge pump
-----------

The pump (xschem/pump.sch) takes a 1:20 copy of Ibias from PGATE (a pfet_01v8_lvt of W = 2.8 um
and L = 20 um against the 4 by 20 um by 20 um fingers of a mirror branch), adds the bias
generator's 2 nA floor as a sink on its pMOS reference diode, and copies the sum into an UP
source and a DN sink. Both currents are steered by nfet switches of L = 0.15 um either into
Vcont or into VDUM, which a 26 nA follower holds near Vcont, so no switch that touches Vcont has
more than a few millivolts across it. The switches sit in a p-well tied to VDUM, which the
layout must isolate with deep n-well: with the well on VSS, the reverse-biased junctions on Vcont
leaked 14 pA at ff, 125 C against the 10 pA limit.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VCONT
     - inout
     - Loop node on Cp
   * - PGATE
     - input
     - Mirror gate of the PWM core
   * - IFLOOR
     - input
     - The bias generator's floor sink
   * - UPON, UPOFF, DNON, DNOFF
     - input
     - Steering from pd_logic

``benches/pump.sp`` holds Vcont with a source at 0.24 V and 0.62 V, takes PGATE from the PWM
core and the floor from the bias generator, and reads the pump current as the source current.

.. list-table::
   :header-rows: 1

   * - Corner
     - UP, DN at 0.24 V (nA)
     - UP, DN at 0.62 V (nA)
     - 20 ns pair (ns)
     - Leakage (pA)
   * - tt, 27 C, 1.8 V
     - 8.7, 8.3
     - 17.8, 18.4
     - -9.4, -0.8
     - -0.02 to +0.02
   * - ss, -40 C, 1.62 V
     - 7.7, 6.9
     - 16.1, 16.3
     - -0.8, +1.8
     - -0.01 to +0.03
   * - ff, 125 C, 1.98 V
     - 9.7, 9.0
     - 19.5, 19.6
     - -15.8, -6.7
     - -4.1 to +1.5
   * - sf, 125 C, 1.62 V
     - 8.6, 8.1
     - 17.4, 17.5
     - -11.5, -3.3
     - -3.9 to +1.0
   * - fs, -40 C, 1.98 V
     - 9.1, 8.0
     - 19.2, 18.8
     - -6.4, +0.8
     - -0.01 to +0.03

The figures are from ``signoff sim signoff/pwll.toml pump`` on the schematic; the pump_leakage
row itself is judged at ff, 125 C only, and the other corners are printed here for reference.
The mismatch lies between -3.1% and +13.4% over the CI corners (largest at fs, -40 C, 1.98 V,
at 0.24 V), against the pump_mismatch row of 20% (runs of 2026-12-22, with the copy device at
2.8 um).
Over the nine corners of signoff/crossings/pwll_cross.toml (``signoff sim
signoff/crossings/pwll_cross.toml pump``, 2026-12-22) the pair figure lies between -11.8 ns and
+1.9 ns, the mismatch between -3.1% and +11.7%, and the leakage between -4.7 pA and +4.3 pA
(largest at fs, 125 C, 1.62 V).

Three things in this bench and cell came out of the crossing runs. The follower's nfet mirror is
nfet_01v8_lvt: with nfet_01v8 its input pair went into triode at 0.24 V at fs, 125 C and the
follower sat off Vcont, so the switch wells leaked 19.8 pA. The switches have L = 0.15 um rather
than 0.5 um: each pulse took a fixed charge of about 0.25 fC out of Vcont, which made the 20 ns
pair figure -44 ns at tt, and the shorter channel brings it to -7 ns; with about 0 V across them
they leak no more than before. The bench integrates with gear, because trapezoidal integration
rang on the switch edges and moved the pair figure by 170 ns between time steps of 50 ns and
5 ns, and keeps the default gmin, because with gmin at 1e-15 the operating point at ss, -40 C,
res and cap low was a false solution with Rbias at kilovolts (findings N4, N11, N12 and N15 of
the design review table). Even with gear, the tt pair figure at 0.24 V spread from -9.2 ns to
-19.0 ns over trtol of 7 and 1 and time steps of 50 ns and 2 ns (runs of 2026-12-22 with the
copy device at 2.8 um, outside CI), so it is known to about 10 ns.

Two more came out of the crossing runs after the copy device was narrowed. At ff, 125 C,
1.62 V, res and cap high, with Vcont at 0.24 V, gmin stepping ended on a false operating point
with Rbias's top at -0.88 V, where the pump gave 3 uA; nodesets on the bias, OTA and pump nodes
let the first iteration find the real point. In a trial with gmin stepping off, at ss, -40 C,
res and cap low, at 0.62 V, the transient's operating point was a false solution with Rbias at
131 kV while the op just before it was right; a reset before the transient now starts it from
the nodesets. Each gave a pump figure far outside its row, so neither passed unseen, and the
bench now prints the voltage across Rbias
in constant-current mode, which tests/test_pump_charge.py holds near 0 V (N16 and N17 of the
design review table).

The pair figure is the charge of a 20 ns UP pulse less that of a 20 ns DN pulse, over the pump
current. Together with 4 pA of leakage, which moves the lock by 4 pA times 100 us over 12.5 nA, or
32 ns, it stays inside the 100 ns of static phase error that the converter peak budget allows.
The copy device is 2.8 um wide, not the 4 um of a 1:20 ratio of widths. At 4 um the pump gave
about 15.9 nA at 0.4 V and tt, 28% above the 12.45 nA of the sizing, which put the loop
crossover near 140 Hz. An operating-point sweep of the copy's width (2026-12-22, outside CI)
found three causes: the kit model gives a 4 um wide pfet_01v8_lvt about 21% more current per
width than the 20 um fingers of the mirror at the same gate voltage and L, the copy has about
1.3 V across it where the cascoded mirror devices have 0.25 V (about 4% more), and the pump's
own mirrors add a few percent. A cascode on the copy removed the second term but left the
spread over the corners as it was, so the width alone is set: at 2.8 um the mean of UP and DN
at 0.4 V was 1.01 times the sizing at tt and 0.90 to 1.09 times it over the CI corners.
tests/test_pump_charge.py holds the charge of a 1 us pulse to the pump current times 1 us at tt,
and both currents at 0.24 V and 0.62 V to the sizing's Vcont / Rbias / 20 plus the floor,
within 10%.

Parts not built yet
-------------------

The top level of the block joins the parts, adds the internal and converter Cramp (mim_cramp)
with their discharge switches, Cp (mim_cp), the RAMP load trim and the FB buffer, and brings out
the ports of the plan. Its lock, startup, drift and model benches, its layout and LEF, and the
faults cramp_cut, converter_mirror_wide and pump_switch_open come with it, and so does the
Verilog-A model. These rules must hold there:

* RAMP is the bare converter capacitor, and every 100 fF of load moves the peak by about 1%.
  The block is built for a design load (ramp_load, 50 fF) with matching trim on the internal
  ramp, and a load of 35 fF to 65 fF, wiring included, is allowed (case S2).
* Vcont sees at most 10 pA at ff, 125 C and 1.98 V in both modes, with every device on it,
  the top-level wiring included (R5).
* The start from below must lock with the DN flip-flop set and VDD rising while REFCLK is high
  (case S1), which the pd bench already holds at the level of the detector.
