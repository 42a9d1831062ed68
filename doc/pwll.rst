Compensated ramp
================

The ramp generator is a pulse-width-locked loop (PWLL) after *PVT Compensation for
Single-Slope Measurement Systems* (section 2.2 and chapter IV). An OTA and a source follower
force the loop voltage Vcont across Rbias, and a 1:1:1 mirror copies Ibias = Vcont / Rbias into
an internal ramp and a converter ramp, each on a 10 pF Cramp. The loop moves Vcont until the
internal ramp reaches VREF in exactly half the REFCLK period, so the converter ramp, which runs
for the whole REFCLK low time on the same mirror, peaks at VREF whatever Rbias, Cramp and the
mirror do over process, supply and temperature.

The sizing turns the specification into device values. The PWM core, the comparator, the bias
generator, the phase detector with the ramp logic, the charge pump and the top level are signed
off on their schematics, and the lock bench closes the loop. The block's layout and the
start-up benches are described under `Parts not built yet`_.

Sizing
------

terramp/sizing.py works from REFCLK (10 kHz), VREF (1.0 V), Cramp (10 pF), the nominal Vcont
of 0.4 V and a loop crossover of REFCLK/100. It uses equations 5 to 8 of the thesis for Iramp,
Rbias and the PWM gain K, and the product of equations 4 and 8, abs(K) Ip / (T Cp s), for the
open-loop gain. Equations 9 and 14 are printed without the period T, so they are not used.
The pump current is a 1:20 copy of the locked Ibias plus a start-up floor of 2 nA, and Cp is
the nearest whole grid of 30 um units to the capacitance that this pump current needs for
the crossover. Each Cramp group holds 30 stacked units of 8.75 um (a cap_mim_m3_2 over each
cap_mim_m3_1, doc/primitives.rst) in whole columns of five, an even number of columns a group,
so that both groups share a centre and the cramp_cut fault can remove exactly a fifth.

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

The comparator's layout and its figures after extraction, where it misses its delay and input
charge rows, are given under "Layout of the cells".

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
res_biasgen and a 0.46 pF MiM capacitor has followed (333 ns to 378 ns over the CI corners and 270 ns to 493 ns over the crossings,
in the runs with the boost of "Acquisition boost").
CLR clears both flip-flops, sets PHI and holds both ramps at 0 V, so both start together at its
end. FB clocks the DN flip-flop directly, and CLR holds that flip-flop reset, so an FB edge
during CLR is lost and a crossing of the previous ramp never counts in the new period. An FB
that is still high when CLR ends makes no new edge either: the flip-flop arms only once FB has
gone low. PHI is cleared when the DN flip-flop sets, not by FB itself, for the same reason. COMPRST, which
resets the comparator, follows PHI through a long-channel inverter (W = 0.42 um, L = 4 um), so
that FB lasts a few nanoseconds after PHI clears and the DN flip-flop always latches before the
comparator output falls. Without it FB lasted 0.83 ns at ss, -40 C, 1.8 V, and closed-loop runs
lost the DN flip-flop's set near the lock point (N18 in the design review).

The acquisition boost (xschem/boostdly.sch, one for UP and one for DN) follows each flip-flop
output. While Q is high, a pfet switch charges a node D through res_boost (four res_xhigh_po
segments of 60 um, 1.77 Mohm typical) into a 25 um by 25 um MiM capacitor (1.27 pF); a
long-channel inverter (pMOS W = 1 um, nMOS W = 0.42 um, both L = 4 um, threshold about 0.70 V
at tt) watches D, and a nor3 of QB, the inverter's output and OVERRIDE gives the boost. The
boost therefore rises tb after Q, falls with Q within a gate delay, and OVERRIDE holds it low;
an nfet empties D while Q is low, so every pulse times tb from zero. The resistor has four long
segments rather than the ten of res_biasgen because every segment of the kit's res_xhigh_po is
two behavioural elements in ngspice: with res_biasgen in both delays the pd bench took 8 min
42 s at tt on one thread, against 2 min 25 s before the boost. It first had two segments of
120 um, and took four when pd_logic was laid out ("Gate cells and pd_logic").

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
     - DN set, and DN clears PHI: internal ramp discharged, COMP_RESET asserted (for an FB
       after the rising edge, see below)
   * - UP and DN both set
     - both cleared; the reset holds until one has latched clear, and five gate delays more
   * - No FB before the next falling edge
     - UP stays on for the whole high half, then CLR clears it
   * - UP (or DN) has lasted tb
     - BOOST_UP (or BOOST_DN) set, unless OVERRIDE is high
   * - UP (or DN) cleared
     - BOOST_UP (or BOOST_DN) cleared with it

The row "FB rises after CLR" holds when DN sets before UP. When FB rises after the rising
REFCLK edge has set UP, as near lock, the detector's reset can cut the DN set to a runt: it
clears the DN flip-flop before DNQ, its heavily loaded output, has risen. On the laid-out
pd_logic this fails at ss and sf, -40 C, 1.62 V and at ff, -40 C, 1.98 V: DNQ peaks at 53% to
63% of VDD and PHI stays set, so the internal ramp and the comparator are reset only by the
next CLR. Both flip-flops are still cleared. At tt, ff_hot, fs_cold, sf_hot and ss, -40 C,
1.8 V, and on the schematic pd_logic at the three failing corners, PHI cleared (runs of
2026-12-24 of the extracted comparator and pd_logic with FB about 50 ns after the edge, and at
ss, -40 C, 1.62 V also 6 ns and 4.0 us after it, described in the commit that added this
paragraph).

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
   * - UPQ, DNQ
     - output
     - The detector's flip-flop outputs, brought out so that they are nets of the top level,
       where benches preset them
   * - BUPON, BUPOFF, BDNON, BDNOFF
     - output
     - BOOST_UP and BOOST_DN with their complements, steering the pump's boost branches

``benches/pd.sp`` drives REFCLK and B and integrates UPON and DNON over each period. The cases
are FB 3 us early, 3 us late, missing, 50 ns after the falling edge and held high for 1 us, so
that it outlasts CLR at every corner, and 2 us after the falling edge. ``benches/pd_edge.sp``
holds the other cases on instances of their own: one takes FB 0.5 us early and 0.5 us late,
both under tb, and a period with no FB while OVERRIDE is high, and two power up with the UP or
the DN flip-flop set, in the REFCLK phases that the startup bench does not start in, and no
FB. Its rows are pd_edge_width and pd_edge_boost, with the limits of pd_width and pd_boost. The
benches print tb from the first 3 us DN and from the first 3 us
UP, and the widths of BOOST_UP and BOOST_DN in each of those cases against the case's pulse less
tb (3 us less tb, the high half less tb when FB is missing) or against none (the other sense,
the 0.5 us pulses and OVERRIDE). Each case defines its UP and DN widths, and in
``signoff run signoff/pwll.toml`` with the boost (2026-12-22) every
width lies within -1.0 ns to +10.9 ns of them at the CI corners, against an own limit of 100 ns;
``signoff sim signoff/crossings/pwll_cross.toml pd`` gives -1.5 ns to +11.2 ns over the nine
crossings (2026-12-22, with the boost). The largest errors are at the hot corners, where an off output sits about 0.15 mV
above VSS by leakage, which the integral over a window of about 100 us counts as about 8 ns. The planted fault
tests/faults/pd_forced_fb.patch takes the falling-edge clear off and forces an FB edge on
overflow, and pd_width must then fail (in the fresh-clone CI of 3d96e85 the early DN read 47 us
long at tt and the late UP 3 us short).

The four instances ran in one deck until the cases were split. Every instance is evaluated at
every time point of a run and each brings its own edges, so the four together cost more than
the two decks apart: at tt, one thread on an idle core, 142.6 s of CPU for the one deck against
25.6 s for pd.sp and 65.6 s for pd_edge.sp (2026-12-23, the run folders of ``signoff sim
signoff/pwll.toml pd --corner tt`` on the extracted pd_logic of 3d96e85, run again with
``/usr/bin/time``). The planted case pd_forced_fb, which pd_width catches, then runs pd.sp
alone. Against the one deck of the fresh-clone CI of 3d96e85, the split decks (``signoff sim``
of pd and pd_edge at the five CI corners on the same tree) gave every one of the 34 figures:
the UP and DN widths within 0.04 ns, the boost widths within 0.18 ns, tb within 0.5 ns and the
blanking within 1.04 ns, each less than a tenth of its row's margin.

The bench steps at most 100 ns. Runs of it before the boost at tt, ss_cold and ff_hot with time
steps of 20 ns, 50 ns and 200 ns (2026-12-22, outside CI) gave every width error within 0.02 ns
of each other and blanking figures within 18 ns; at ss_cold the blanking read 370.7 ns,
381.4 ns and 388.4 ns. With the boost delays the bench took 6 min 10 s at tt with a 50 ns step,
and 3 min 26 s with 100 ns; against the 50 ns step at tt, ss_cold and ff_hot, every width moved by
less than 0.02 ns, tb by less than 4 ns, every boost width by less than 8 ns, and the blanking
read up to 8 ns shorter (378.3 ns against 386.1 ns at ss_cold), so the sign-off step reads it
up to about 15 ns short of the finest step (runs of 2026-12-22, outside CI, single runs of the
bench with ngspice).

Charge pump
-----------

The pump (xschem/pump.sch) takes a 1:20 copy of Ibias from PGATE (a pfet_01v8_lvt of W = 2.8 um
and L = 20 um against the 4 by 20 um by 20 um fingers of a mirror branch), adds the bias
generator's 2 nA floor as a sink on its pMOS reference diode, and copies the sum into an UP
source and a DN sink. Both currents are steered by nfet switches of L = 0.15 um either into
Vcont or into VDUM, which a follower holds near Vcont, so no switch that touches Vcont has
more than a few millivolts across it. This guide once gave the follower's tail as 26 nA; the
kit model gave about 12 nA for the two unit copies that it then had. For the acquisition boost
the tail is twelve unit copies and the input pair pfet_01v8_lvt of W = 16 um and L = 4 um (see
"Acquisition boost"). The switches sit in a p-well tied to VDUM, which the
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
   * - BUPON, BUPOFF, BDNON, BDNOFF
     - input
     - Steering of the boost branches from pd_logic

``benches/pump.sp`` holds Vcont with a source at 0.24 V, 0.62 V and 0.92 V, takes PGATE from the PWM
core and the floor from the bias generator, and reads the pump current as the source current.
The figures below come from ``signoff run signoff/pwll.toml --only spec`` on the build with the
acquisition boost (2026-12-22), on the schematic; the boosted pulses are in "Acquisition boost".

.. list-table::
   :header-rows: 1

   * - Corner
     - UP at 0.24, 0.62, 0.92 V (nA)
     - DN (nA)
     - 20 ns pair (ns)
     - Leakage (pA)
   * - tt, 27 C, 1.8 V
     - 8.7, 17.9, 24.8
     - 8.4, 18.2, 26.1
     - +8.9, +3.0, +0.7
     - -0.03 to +0.02
   * - ss, -40 C, 1.62 V
     - 7.8, 16.4, 22.3
     - 7.3, 16.5, 23.4
     - +10.1, +3.7, -4.2
     - -0.03 to +0.03
   * - ff, 125 C, 1.98 V
     - 9.7, 19.4, 26.6
     - 9.5, 19.9, 28.0
     - +8.4, +1.5, +0.8
     - -7.6 to +3.9
   * - sf, 125 C, 1.62 V
     - 8.6, 17.3, 23.8
     - 8.5, 17.8, 25.1
     - +7.5, +1.7, +0.0
     - -8.1 to +3.1
   * - fs, -40 C, 1.98 V
     - 9.1, 19.3, 26.7
     - 8.5, 19.4, 28.0
     - +10.8, +4.2, +1.3
     - -0.03 to +0.03

The pump_leakage row itself is judged at ff, 125 C only, and the other corners are printed here
for reference; the largest leakage is at 0.92 V, above the locked range of Vcont, and at 0.24 V
and 0.62 V it stays within -4.0 pA to +3.9 pA. The mismatch lies between -5.3% and +6.5% over
the CI corners, against the pump_mismatch row of 20%. Before the boost, with the follower of two
unit copies, the 20 ns pair figure read -15.8 ns to +1.8 ns and the mismatch -3.1% to +13.4%
(runs of 2026-12-22).
Over the nine corners of signoff/crossings/pwll_cross.toml (``signoff sim
signoff/crossings/pwll_cross.toml pump``, 2026-12-22, with the boost) the pair figure lies
between -4.3 ns and +11.4 ns, the mismatch between -5.3% and +6.3%, and the leakage between
-9.3 pA and +9.7 pA, the largest at fs, 125 C, 1.62 V at 0.24 V in constant-current mode, 0.3 pA
inside the row; before the boost the leakage there was within -4.7 pA to +4.3 pA. The boost's
wider switches on Vcont and the follower's idle offset have taken most of the leakage margin at
the hot crossings, and the layout's own junctions will add to it.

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

Acquisition boost
-----------------

The loop alone locks in 6 to 9 ms from power-up. The acquisition boost of the plan adds, once UP
or DN has lasted tb, a second pair of pump branches of three times the pump current, so that a
large phase error is corrected at four times the normal rate, while the locked loop, whose UP and
DN times stay far under tb, never sees it (design review A1 to A4). pd_logic gives BOOST_UP and
BOOST_DN from two boost delays (see "Phase detector and ramp logic"). The pump's boost branches
are three separate unit devices each, a pfet_01v8 of W = 1 um and L = 4 um on IFLOOR for UP and
an nfet_01v8 of the same size on NDN for DN, each steered into Vcont or VDUM by nfet switches of
W = 1.26 um and L = 0.15 um, three times the main switches, in the VDUM well. One device of three
fingers in their place gave a boost ratio that moved with the process corner by up to 11% in the
kit model (+10.9% at fs_cold on DN), where three separate devices hold it within 0.2% at every
CI corner but ss_cold at 0.92 V. While one sense is boosted, the other sense's main and boost
branches, 4 Ip, idle into VDUM or out of it, so the VDUM follower's tail is twelve unit copies
and its input pair pfet_01v8_lvt of W = 16 um and L = 4 um. The plan's six copies with the old
pair (W = 1 um, L = 1 um) left VDUM up to 136 mV off Vcont during a boosted DN at tt; twelve
copies with W = 4 um and L = 1 um held the boost within 69 mV but left an idle offset of 15 mV at
0.92 V and ff, 125 C, across which the off switches leaked 13.5 pA; a pair of L = 4 um brought
the idle offset to 7.5 mV and that leakage to 8.1 pA (single pump-bench runs of 2026-12-22,
outside CI). With W = 4 um, the crossing run at sf, -40 C, 1.62 V found VDUM 183 mV above Vcont
during a boosted DN at 0.92 V, where the pair's source-gate voltage left the tail too little
headroom to sink the idle 4 Ip; W = 16 um lowers that voltage and held it at 53 mV in a single
run of that crossing.

.. list-table:: Timing of the boost
   :header-rows: 1

   * - Event
     - Time
   * - UP or DN rises
     - The delay's node D starts to charge
   * - tb later (1.15 us at tt)
     - BOOST_UP or BOOST_DN rises: the pump current into Vcont or out of it is 4 Ip
   * - UP or DN falls
     - The boost falls within a gate delay, and D is emptied
   * - A locked period
     - UP and DN last 24 ns to 61 ns, far under tb: no boost

The figures below come from ``signoff run signoff/pwll.toml --only spec`` on the build with the
boost (2026-12-22), on the schematic; a full sign-off run of the build before the follower's
pair was widened from 4 um to 16 um passed all four planted cases. tb is printed from the first 3 us DN and from the first 3 us UP
of the pd bench; the boosted currents are each sense's at 0.24 V, 0.62 V and 0.92 V; the VDUM
offset is VDUM's furthest excursion from Vcont during a boosted UP or DN pulse; the leakage is
the pump's idle current into Vcont with the boost branches idle, in both modes, at all three
points.

.. list-table::
   :header-rows: 1

   * - Corner
     - tb (us)
     - Boosted UP at 0.24, 0.62, 0.92 V (nA)
     - Boosted DN (nA)
     - Boost error (%)
     - VDUM offset (mV)
     - Leakage (pA)
   * - tt, 27 C, 1.8 V
     - 1.150, 1.152
     - 34.8, 71.8, 99.2
     - 33.4, 72.8, 104.1
     - -0.2 to +0.0
     - 30 to 46
     - -0.03 to +0.02
   * - ss, -40 C, 1.62 V
     - 1.193, 1.194
     - 31.0, 65.7, 91.4
     - 29.1, 65.9, 90.8
     - -2.9 to +2.4
     - 24 to 41
     - -0.03 to +0.03
   * - ff, 125 C, 1.98 V
     - 1.222, 1.222
     - 38.8, 77.7, 106.4
     - 38.0, 79.4, 111.8
     - -0.4 to +0.0
     - 38 to 54
     - -7.6 to +3.9
   * - sf, 125 C, 1.62 V
     - 1.115, 1.114
     - 34.6, 69.2, 95.2
     - 33.9, 70.9, 100.2
     - -0.3 to +0.1
     - 33 to 48
     - -8.1 to +3.1
   * - fs, -40 C, 1.98 V
     - 1.210, 1.211
     - 36.5, 77.3, 107.0
     - 34.1, 77.4, 111.8
     - -0.2 to +0.1
     - 30 to 46
     - -0.03 to +0.03

Over the nine crossings (``signoff sim signoff/crossings/pwll_cross.toml pd`` and ``pump``,
2026-12-22) tb lies between 0.897 us (ff, 125 C, res and cap low) and 1.519 us (ff, 125 C, res
and cap high), every boost width within -1.0 ns to +15.2 ns of its case's, the boosted current
within -2.9% to +2.4% of 4 Ip, and VDUM within 22 mV to 57 mV of Vcont.

The rows are pd_tb (0.75 us to 2 us), pd_boost (each boost width within 100 ns of its case's:
-2.0 ns to +16.8 ns, the largest at ff_hot, where an off boost output sits a fraction of a
millivolt above VSS by leakage and the integral over the OVERRIDE period counts it), pump_boost
(4 Ip of its sense within 10%), pump_vdum (under 100 mV) and, on the lock bench, lock_pulse: the
UP or DN time of the locked period, whichever is longer, under 375 ns, half of the shortest tb
that pd_tb allows. The locked period's longest pulse is 31.0 ns at tt, 23.8 ns at ss_cold,
60.3 ns at ff_hot, 34.9 ns at sf_hot and 30.7 ns at fs_cold, and at most 45.0 ns over the 30
mismatch samples at tt. The ss_cold boost error of -2.9% and +2.4% is at 0.92 V, where the UP
branches have 0.70 V of headroom at 1.62 V.

The supply current at tt from the lock bench was 2.571 uA before the boost and is 2.748 uA with
it (+177 nA), most of it the follower's tail of twelve unit copies where it had two (ten more
copies of about 13 nA at tt); the rest was not broken down. The plan's six copies would have
cost about 60 nA, but did not hold VDUM within the row (see above).

On the lock bench the boost moved the figures a little (sign-off runs before and after): at tt
loop_factor went from 0.943 to 0.930, the ramp time error from +0.104% to +0.062% and the
converter peak at 35 fF and 65 fF from +0.276% and -0.014% to +0.318% and +0.029%; the
difference between the two loads stays at 0.29%. The changed follower changed the pump's
20 ns pair figure, and with it the static phase error.

Two tests compare the boost with a hand calculation at tt (tests/test_boost.py). tb of the delay
alone, 1.153 us, against R C ln(VDD / (VDD - Vm)) with R the generator's 1.770 Mohm, C the MiM's
plate capacitance of 1.265 pF and the inverter threshold Vm = 0.702 V read where its output
crosses half VDD, 1.107 us, within 15%. The charge of one 3 us UP pulse through pd_logic and the
pump into a held Vcont of 0.4 V, 107.4 fC, against Ip 3 us + 3 Ip (3 us - tb) = 101.9 fC with Ip
from a 0.5 us pulse of the same run (11.9 nA) and tb from the same run (1.148 us), within 10%.
A missing boost would give about 36 fC, a doubled one about 168 fC and a boost of the wrong sense
about -30 fC.

res_boost, in four segments of 60 um, takes 543 um2 by signoff's area figure (808 um2 in its
first two segments of 120 um) against 374 um2 for res_biasgen (``signoff run
signoff/primitives.toml``, 2026-12-23), so pd_logic's three resistors take 1,460 um2 of the
plan's 2,500 um2 entry for the phase detector, its logic and the boost (tests/test_area.py),
before any gate is placed.

tb rests on res_xhigh_po, to which ngspice applies no temperature coefficient. On silicon the
kit's tc1 lowers the resistor by about a quarter at 125 C, so tb at ff, 125 C with res low would
be near 0.70 us (0.93 us in simulation times about 0.75), under the 0.75 us that design review
A1 asks for; no simulation here shows it, and the startup bench's stop rule and the
pump_switch_open case at the REFCLK-scaled crossing are where it would matter.

Top level
---------

The top level (xschem/pwll.sch) joins the sub-blocks into the loop. The bias generator feeds
the OTA, the comparator and the pump floor. The PWM core's OTA output drives its own follower
gate (net GATE), and its mirror sources the internal ramp (RAMP_INT) and the converter ramp
(RAMP). mim_cramp holds both ramp capacitors in one common-centroid array, the internal ramp on
T1 and the converter ramp on T2, and mim_cp is the loop capacitor Cp on Vcont. The comparator
compares RAMP_INT with VREF, and pd_logic turns its output into FB, the pump steering and the
two ramp resets. The resets are nfet_01v8 of W = 1 um and L = 0.5 um, the same device on both
ramps, so that their charge injection and leakage cancel in the ratio of the two ramps.
ramp_trim sits on RAMP_INT. Every element of the block is a kit device or an own cell.

Vcont (net VCONT) is not a port. The detector's flip-flop outputs are brought out of pd_logic
as UPQ and DNQ, so that they are nets of the top level, and benches preset them with ``.ic``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - REFCLK
     - input
     - 10 kHz reference, 50% duty
   * - VREF
     - input
     - Ramp height, 1.0 V (gates only)
   * - OVERRIDE
     - input
     - High selects constant-current mode
   * - ICONST
     - input
     - Mirror current in constant-current mode (0.2 uA drawn out of the pin); open in PWLL mode
   * - RAMP
     - output
     - Converter ramp, 0 V to VREF, for a load of 35 fF to 65 fF with its wiring
   * - FB
     - output
     - A pulse when the internal ramp reaches VREF: 12.4 ns at ss, -40 C, 1.8 V on the laid-out
       comparator and pd_logic, 6.7 ns to 18.6 ns over the five CI corners, ss, -40 C, 1.8 V,
       sf, -40 C, 1.62 V and ff, -40 C, 1.98 V (runs of 2026-12-24, FB 0.3 us to 0.36 us before
       the rising REFCLK edge); the schematic cells gave 3.8 ns at ss, -40 C, 1.8 V

Note that FB is a pulse, not a level, because the comparator is reset once the DN flip-flop has
taken FB (see `Phase detector and ramp logic`_). When FB rises after the rising REFCLK edge and
the DN set is cut to a runt, at the corners named there, PHI is not cleared and FB stays high
until the next falling REFCLK edge.

RAMP trim
~~~~~~~~~

RAMP is the bare converter capacitor, so its load counts in the converter peak. The internal
ramp carries the comparator input instead, whose first stage takes 39.6 fC from the ramp
between 0 V and VREF inside the transistor model, where no extracted capacitor shows it. The
trim is a generated cell (terramp/blocks/ramp_trim.py): one square cap_mim_m3_1 whose
capacitance is the design load (ramp_load, 50 fF) plus the 5.4 fF by which Magic extracts more
wiring on the converter group of mim_cramp than on the internal group, less the comparator's
charge over VREF. That is 15.8 fF, a 2.66 um MiM. The converter group holds the outer columns
of the stacked array, beside its dummies, so that this difference keeps the trim above the
kit's smallest MiM (9.2 fF at 2 um). The generator writes the layout and the
subcircuit from the same value, so a build for another load keeps matching its symbol. The
ramp switches and the mirror cascodes are the same devices on both ramps and cancel.

The comparator's input charge comes from ``benches/ramp_charge.sp``, which takes the input from
0 V to VREF in 20 us with the comparator biased from the bias generator. An own row
(comparator_input_charge) holds it within 5 fC, or 0.05% of the peak, of the value the trim is
sized for at every corner.

Lock bench
~~~~~~~~~~

``benches/lock.sp`` finds the locked state rather than assuming it. Each run starts from an
operating point with REFCLK high, Vcont preset by ``.ic``, both flip-flops clear and PHI clear,
as in a locked period, and runs one REFCLK period, from 0.1 us before a falling edge to 0.1 us
before the next. The first run starts at the sizing's lock Vcont for the corner's REFCLK. The
second starts where a contraction of 0.93 a period would put the equilibrium, at least 2 mV and
at most 100 mV away. Each later run is a secant step on the measured change of Vcont over the
period, and the search ends at the first run that lies within 0.1 mV of the equilibrium that
the last two runs give. At most four runs are made; a search that has not ended by then prints
no figure, so every row of the bench fails. The figures come from the last run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ramp_time_error_pct
     - Falling REFCLK edge to FB, against half the period. FB is read where PHI clears, two gate
       delays after FB, because FB itself is shorter than the bench's time step
   * - peak_error_pct
     - Highest RAMP of the period against VREF
   * - supply_current_ua
     - VDD current averaged over the period
   * - vcont_v
     - Vcont at the start of the period
   * - loop_factor
     - One plus the slope of the change of Vcont over a period against Vcont, from the last two
       runs: the contraction of a Vcont error in one period
   * - widest_pulse_ns
     - The UP time or the DN time of the period (the integral of UPQ or DNQ over VDD), whichever
       is longer

An operating point with Rbias's top more than 0.1 V from Vcont is a false solution of the
kit's res_xhigh_po (Rbias at about 100 kV, with the mirror gate above VDD). The run is then
repeated from 10 uV higher, up to three times, and the bench prints a line for each repeat.
The nodesets of the bench include every joint of Rbias's serpentine, which made such points
rarer but did not remove them.

Operating point of the lock bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit writes the body of res_xhigh_po as a resistor whose value falls with the voltage across
it, by 1e-3 a volt and 1e-4 a volt squared over the squared length, so that a segment of Rbias
(18.6 um) or of the comparator's loads (21.7 um) reaches zero at about 1.8 kV and 2.1 kV and is
negative beyond. A Newton step that puts that much on one segment ends either on a false
solution (Rbias's top near 130 kV, which the bench repeats) or in a run-away that ngspice
reports as "out of range for ^". signoff voids every run with an ngspice error, and the first
timed CI run of the top level lost three of its 30 mismatch samples so (samples 2, 19 and 25
at tt, the spec check failing as an error).

A study of the lock bench's operating point alone (``tran 1n 4n`` at 12 start values of Vcont
over 44 mV around the corner's lock point, with mismatch and fixed seeds, 2026-12-22) counted the
points that printed the error, the points with Rbias's top far from Vcont, and those with a
comparator load's end outside the supply (seen once at sf_hot, at -1.06 V, in a sign-off run,
where the comparator never tripped and the search read a change of +28.6 mV):

.. list-table::
   :header-rows: 1

   * - Nodesets
     - Corner (res and cap)
     - Operating points
     - With the error
     - Rbias false
     - Comparator false
   * - Hand (the bench as committed with the top level)
     - tt
     - 720
     - 10
     - 19
     - not counted
   * - Hand
     - tt
     - 288
     - 4
     - 9
     - 2
   * - Hand, and ``noopiter`` (no plain Newton first)
     - tt
     - 720
     - 4
     - 30
     - not counted
   * - Hand, and ``noopiter gminsteps=0`` (source stepping)
     - tt
     - 720
     - 35
     - 3
     - not counted
   * - Every inner node at its tt, 0.4 V, 1.8 V value
     - tt
     - 720
     - 0
     - 0
     - not counted
   * - Same
     - ss, -40 C, 1.62 V (typical)
     - 288
     - 5
     - 2
     - not counted
   * - Fitted in Vcont, VDD, temperature and sheet resistance, tt devices only
     - sf, 125 C, 1.62 V (typical)
     - 288
     - 7
     - 7
     - 0
   * - Same
     - ss, -40 C, 1.62 V (high)
     - 288
     - 5
     - 3
     - not counted
   * - Fitted as well in the process corner's threshold shifts (as committed)
     - each CI corner: tt, ss_cold, ff_hot, sf_hot, fs_cold
     - 288 each
     - 0
     - 0
     - 0
   * - Same
     - ss, -40 C, 1.62 V (high) and ff, 125 C, 1.98 V (low)
     - 288 each
     - 0
     - 0
     - 0

The bench therefore sets a nodeset at every inner node of the block, from
``benches/lock_nodesets.inc``, which ``python -m terramp nodesets`` generates: it runs the
bench's operating point at 84 points (the five process corners with typical res and cap, and tt
devices with high and low res and cap; start Vcont 0.35 V and 0.45 V; VDD 1.7 V and 1.9 V;
-40 C, 27 C and 125 C), refuses a point with an ngspice error or a false solution, and fits each
node as a linear function of the start Vcont, VDD, the temperature with a square term, the sheet
resistance, and the kit's threshold shifts of nfet_01v8 and pfet_01v8 at the corner, which the
bench reads back from the kit's parameters. The largest misfit at the fitted points is 99 mV (at
the OTA's internal node xin at fs, 125 C), and 13 of 332 nodes miss by more than 30 mV, so the
nodesets are a start, not the answer. The bench also treats a comparator load outside the supply
as a false operating point and repeats the run, like a false Rbias. The study's counts are of
the operating point alone, over 2,016 points with the committed nodesets; a run can still meet
the error where the study did not look, and such a run fails as an error rather than passing.
The generated file must be made again whenever the schematic of the block changes; a node that the
block has lost stops ngspice, and tests/test_nodesets.py runs one operating point with the
committed file to catch that.

Lock figures
~~~~~~~~~~~~

The figures below come from ``signoff sim signoff/pwll.toml lock --schematic --samples 0`` on
the build of ab737ae with the stacked Cramp (2026-12-23). The runs hold the schematics of the
block, its sub-blocks and its primitives, so the Cramp groups carry their 9.89 pF of units
without the 0.53 pF of wiring that the sizing counts, and the loop locks about 15 mV under the
sizing's 0.4 V. ramp_time, supply_current and loop_factor are taken at each corner's own supply, and
converter_peak at 1.8 V with the corner's process and temperature, at RAMP loads of 35 fF and
65 fF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock Vcont (V)
     - loop_factor
     - ramp_time (%)
     - converter_peak at 35 fF, 65 fF (%)
     - Supply (uA)
   * - tt, 27 C, 1.8 V
     - 0.3855
     - 0.930
     - +0.064
     - +0.335, +0.034
     - 2.72
   * - ss, -40 C, 1.62 V
     - 0.3859
     - 0.936
     - +0.056
     - +0.393, +0.090
     - 2.13
   * - ff, 125 C, 1.98 V
     - 0.3787
     - 0.922
     - +0.076
     - +0.329, +0.027
     - 4.91
   * - sf, 125 C, 1.62 V
     - 0.3849
     - 0.930
     - +0.066
     - +0.316, +0.014
     - 3.30
   * - fs, -40 C, 1.98 V
     - 0.3855
     - 0.926
     - +0.065
     - +0.350, +0.048
     - 2.42

With single-layer Cramp units (50 of 10 um a group), the sign-off run with the boost and the
fitted nodesets (2026-12-22) gave at tt 0.4002 V, 0.930, +0.062%, +0.318% and +0.029%, 2.75 uA,
and at the other corners loop factors of 0.922 to 0.938 and ramp times of +0.048% to +0.081%.
The widest locked UP or DN pulse (lock_pulse) of the stacked Cramp is 27.5 ns to 58.0 ns. The
same bench on the build of da35b44 gave Vcont within 0.2 mV, loop factors within 0.001 and
ramp times and peaks within 0.002%, except the peaks at ss_cold with 35 fF and 65 fF, where its search ended 0.3 mV lower, nearer the equilibrium, and the peak read
+0.343% and +0.040%. The search stops within 0.1 mV of the equilibrium, which leaves about 0.05%
of spread in the peak.

Before the boost, the sign-off run of the top level with the fitted nodesets gave at tt 0.4000 V,
0.943, +0.104%, +0.276% and -0.014%, 2.57 uA, and at the other corners loop factors of 0.930 to
0.952 and ramp times of +0.068% to +0.174%.

The specification allows 1% for ramp_time and converter_peak and 5 uA of supply current at tt;
loop_factor is an own row between 0 and 0.98. The supply current is specified at tt only, and
the other corners are printed for reference. Over 30 fixed-seed mismatch samples at tt the
converter peak has a sigma of 0.66% (mean +0.07%, from -1.25% to +1.69%) against the
specification's 1.5%, in the sign-off run with the boost and the fitted nodesets of "Operating
point of the lock bench" (2026-12-22), where no run repeated for a false operating point and none
printed an ngspice error; before the boost it was 0.66% as well (mean +0.02%). The first timed CI
run, with the hand nodesets, lost three of the 30 samples to the error; a run of the same bench
before that gave a sigma of 0.55% over 30 samples, with three samples repeating one run for a
false operating point, so the samples' search paths, not only the seeds, move the figure by
about 0.1%. With the stacked Cramp, the clean run of the faults check (2026-12-23), on the
build of da35b44 with the typical start of 3922a26, gave a sample standard deviation of 0.65% over the 30 samples (mean +0.08%, from
-1.19% to +1.34%), with no false operating point and no ngspice error.

The converter peak lies above VREF by about the comparator's delay over the ramp time (about
0.2% at 100 ns) at 50 fF, and the two ends of the load window lie 0.30% apart. At tt the
difference, 0.301%, agrees with 30 fF over the converter node of the schematic, 0.302%, which
holds the Cramp units without their wiring. tests/test_lock_bench.py compares it with 30 fF over
the sizing's node with wiring, 0.287%, within 0.05%. The ramp time ends 35 ns to 87 ns
late, the static phase error of the pump's mismatch, which the converter peak budget allows
100 ns for.

Step study
~~~~~~~~~~

A closed-loop period of the top level is the cost that every lock run pays, and the Vcont
change of a period is the quantity the search works on, so the simulator settings were chosen
by that change over one period from Vcont = 0.404 V, against a run with a 20 ns maximum step,
trtol = 1 and gear. The runs were made at tt, ss_cold and ff_hot on 2026-12-22, six at a time on
an eight-core machine, outside CI; the time points and seconds are those of the tt run.

.. list-table::
   :header-rows: 1

   * - Maximum step, breakpoints, reltol
     - Change at tt (uV)
     - Change at ss_cold (uV)
     - Change at ff_hot (uV)
     - Points, seconds at tt
   * - 20 ns, none, 1e-4 (reference)
     - -248.7
     - -182.9
     - -793.3
     - 6139, 31.7
   * - 20 ns, none, 1e-3
     - -256.6
     - -186.8
     - -802.6
     - 5382, 24.9
   * - 1 us, every 50 ns from 4 us before to 2 us after the rising edge, 1e-3
     - -252.4
     - -180.2
     - -800.1
     - 1108, 7.2
   * - 1 us, every 25 ns within 1 us of the rising edge, 1e-3
     - -250.9
     - -909.4
     - -1246.8
     - 965, 7.5
   * - 1 us, every 50 ns from 4 us before to 2 us after, 1e-4
     - -248.6
     - -182.6
     - -793.3
     - 1871, 11.4
   * - 2 us, every 100 ns from 4 us before to 2 us after, 1e-4 (kept)
     - -248.5
     - -182.6
     - -793.0
     - 1555, 11.9

Every setting also has breakpoints from 0.1 us before to 1 us after the falling edge, at the
same spacing. With the breakpoints only within 1 us of the rising edge, the comparator was
approached in 1 us steps and tripped up to 2 us early, which shows at ss_cold and ff_hot. With
reltol = 1e-3 the change lay within 2% of the 20 ns run of the same reltol, but about one closed
loop run in fifteen near the lock point either lost the DN flip-flop's set or started from a
false operating point, and the 20 ns runs of the two reltol values differ by 3%. The kept
setting lies within 0.1% of the reference at all three corners. On one thread of an idle core
a period of it costs 6.2 s at tt (1,470 time points), and a lock search of three runs 20 s.

Lock at the crossings
~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/pwll_cross.toml lock --schematic --samples 0`` ran the lock bench
at the nine crossings on the build with the acquisition boost (2026-12-22). The lock Vcont spans
0.230 V to 0.621 V, the silicon range of the sizing, every search ended, and no run repeated for
a false operating point or printed an ngspice error. The longest UP or DN time of a locked
period was 17.9 ns to 53.7 ns (lock_pulse). Before the boost the same crossings gave loop
factors of 0.889 to 0.967 and ramp times of +0.054% to +0.140%.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Lock Vcont (V)
     - loop_factor
     - ramp_time (%)
     - converter_peak at 35 fF, 65 fF (%)
   * - ss, -40 C, 1.62 V, R and C high
     - 0.5243
     - 0.953
     - +0.042
     - +0.375, +0.120
   * - ss, -40 C, 1.62 V, R and C low
     - 0.2971
     - 0.914
     - +0.060
     - +0.288, -0.043
   * - ff, 125 C, 1.62 V, R and C low
     - 0.2913
     - 0.896
     - +0.039
     - +0.302, -0.029
   * - ff, 125 C, 1.62 V, R and C high
     - 0.5163
     - 0.946
     - +0.078
     - +0.318, +0.063
   * - sf, -40 C, 1.62 V
     - 0.4004
     - 0.932
     - +0.046
     - +0.331, +0.042
   * - fs, 125 C, 1.62 V
     - 0.3843
     - 0.932
     - +0.041
     - +0.323, +0.034
   * - ss, -40 C, R and C high, 11,817 Hz
     - 0.6208
     - 0.961
     - +0.043
     - not judged
   * - ff, 125 C, R and C low, 7,950 Hz
     - 0.2305
     - 0.861
     - -0.005
     - not judged

The tt row of the crossings repeats the CI run. At the two REFCLK-scaled corners the lock
judges only the ramp time, because the faster ramp there makes the comparator delay a larger
share of the peak than it is on silicon.

Planted cases
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Row that catches it, in the sign-off run
   * - cramp_cut
     - Six of the 30 units of the internal Cramp group (a fifth) left out
     - converter_peak, -19.58% to -19.84% at nine of its ten corners and loads; at ss_cold with
       35 fF the lock search did not converge in five runs, and the row fails there without a
       figure
   * - converter_mirror_wide
     - The converter output fingers of mirror_plvt_pwll drawn 22 um wide, not 20 um
     - converter_peak, +10.03% to +10.52%
   * - pump_swapped
     - The pump's UP and DN steering swapped at the top level, in the main and the boost
       branches
     - loop_factor, 1.070 to 1.078 at tt, ff_hot, sf_hot and fs_cold; at ss_cold the search
       gave no figure

The cramp_cut and converter_mirror_wide figures are those of the stacked Cramp, from
``signoff run --only faults`` of a copy of signoff/pwll.toml that holds only those two faults,
on the tree of 3922a26 (2026-12-23). Under each patch converter_peak/schematic failed at every
point, and the same rows without a patch are met in the lock figures above. pump_swapped once
swapped only the main branches. In the fresh-clone CI of 9ef6636 (2026-12-24) the boost, still
steered the right way, then held the loop at a stable point where its charge after tb balanced
the swapped pump's: loop_factor read 0.851 to 0.881 and the ramp time -3.30% to -3.65%, so
loop_factor/schematic did not fail and the faults check failed. The patch now swaps the boost
branches too, and its figures above are from ``signoff sim signoff/pwll.toml lock --schematic
--samples 0`` at the five CI corners on a patched copy of 9ef6636.

Settling run
~~~~~~~~~~~~

``make full`` checks loop_factor with a second simulation at tt: ``benches/lock_settle.sp`` runs
20 closed-loop periods from 20 mV above the Vcont that the lock bench found, with a plain 50 ns
step and no breakpoints, and ``python -m terramp loop-check`` requires the error left after 20
periods to lie within a factor of 1.5 of loop_factor to the 20th power.
In its run of 2026-12-22 on the build before the acquisition boost the lock bench found
0.40005 V with loop_factor 0.9433, and the 20 mV error fell to 4.95 mV in 20 periods, a ratio of
0.248 against 0.311 from loop_factor (0.80 times, a contraction of 0.933 a period). In the run on
the build with the boost (commit 222e9cb) the ratio was 0.164 against 0.234 from loop_factor
(0.70 times). The error shrinks a little faster far from the lock point, where the pump pulses
are long.

Start-up bench
~~~~~~~~~~~~~~

``benches/startup.sp`` holds one pwll block and runs one of three cases, which its parameter
``case`` chooses, each from its own operating point. The locked rows startup_lock and lock_time
give no case and so run the start from below (case 0); startup_lock_above and startup_start
give ``at = {case = 1}`` and the two power-up rows ``at = {case = 2}``, so signoff runs the
three cases of a corner side by side:

* Power-up: VDD and REFCLK (high) ramp from 0 V in 10 us with no preset, for three periods. The
  case prints the flip-flop states that it reached and its own rows hold it: UP must be high
  for at least 90% of REFCLK's high half in the third period (startup_powerup_up), and the bias
  generator's two gate voltages must lie within 10 mV of those of the block started from its
  operating point with the start from below's preset, in a run of 1 us (startup_powerup_bias).
* From below: Vcont at 0 V, the DN flip-flop set, REFCLK high.
* From above: the UP flip-flop set, REFCLK low, the internal ramp running from 0 V, and Vcont
  preset so that it is 0.3 V above the corner's lock value from the sizing at the case's first
  FB. Short runs to the rising edge measure how far the preset pulse, boosted from t = 0, moves
  Vcont by the first FB (design review A4), and the preset is moved against that until the
  first FB lands within 5 mV of its aim, in up to three runs. The case prints Vcont at its
  first FB as its start value, and start_error_mv, its distance from the lock value plus 0.3 V,
  which the startup_start row holds within 20 mV.

The state is set through the operating point (.ic without uic), with VDD up, and the lock
bench's fitted nodesets at the case's own start Vcont. Every operating point is checked for
the false solutions of the kit's res_xhigh_po as in the lock bench.

Each period is judged by its ramp time, from the falling REFCLK edge to the clearing of PHI, as
in the lock bench; a PHI cleared while the internal ramp is still below half of VREF is no
crossing (the forced FB of design review S1 clears it at the falling edge). A case is locked
once ten periods in a row lie within 1%, and its lock time is the first of them, counted from
1, times the specified 100 us. It fails early:

* before its first crossing, when Vcont has risen over ten periods by less than half of what
  the 2 nA floor alone gives into Cp while on for half of each period: 0.5 x 10 x 2 nA x 50 us /
  Cp, 22.85 mV with the 21.88 pF of Cp at the typical MiM (tests/test_startup_bench.py holds the
  bench's printed figure to this hand calculation from terramp/sizing.py within 0.1%);
* after it, when the error lies outside the 1% band and has shrunk by less than 10% over the
  last five periods, and Vcont's distance from the corner's lock value has shrunk by less than
  10% over the same periods;
* at 200 periods.

The second condition of the no-progress rule came from the start from above at
ss_cold_rc_high at 11,817 Hz. At ss, -40 C and 1.62 V the follower runs out of headroom above
about 0.9 V, so the ramp time stands still while Vcont is still falling: in a run of the bench
of 6b948a9 (2026-12-22) the error read -31.3% for three periods while Vcont fell 40 mV a
period from 1.01 V, and the rule on the error alone stopped the case in period 6 as resting. A
loop that rests at a wrong point holds Vcont as well as its error, so the pump_dn_open case
still ends by the rule (below). tests/test_startup_bench.py runs both halves of the rule just
either side of 10%.

A case prints lock_time_ms only when it has locked, so a failed case leaves its row without a
value. The worse of the two start cases is the worse of the rows startup_lock and
startup_lock_above, which hold the same 20 ms limit; ``python -m terramp startup-worst``
prints it from the cases' logs in ``make full``.

How a run ends. ngspice can pause a transient with ``stop`` and continue it with ``resume``,
which would let the script judge each period as it ends. In runs at tt, ss_cold, sf_hot and
fs_cold (2026-12-22) a run resumed in this way set the DN flip-flop, or moved Vcont by up to
90 mV, in its first step after the resume; the same periods simulated without a pause did
neither. The bench therefore never resumes: a case runs for 100 periods (200 if it has neither
locked nor failed by then), and two stop conditions end a run where it can end for good: the
floor stop at the tenth period, and a lock monitor of ideal bench elements (two samples of PHI
per period, 0.99% of a half period either side of the ramp time of half a period, and a count
on a capacitor) once ten periods in a row have crossed inside its band. The control section
then judges every period from the waveforms; if it disagrees with the monitor, the case runs
again without it. tests/test_startup_bench.py runs the control section on a stand-in block
whose Vcont and PHI follow sequences written by the test.

Simulator settings. The lock bench's settings (a 2 us maximum step, breakpoints every 100 ns
from 4 us before to 2 us after each REFCLK edge, reltol = 1e-4, trtol = 1, gear) were chosen for
a locked period, where the comparator trips inside the breakpoint windows. Far from lock it
trips anywhere in the half period, and with 2 us steps there the DN flip-flop at times missed
FB: the start from above at tt then took a boosted UP of a whole half period every five periods
and was stopped as resting. Six periods of that start at tt (2026-12-22, one thread each):

.. list-table::
   :header-rows: 1

   * - Maximum step outside the windows
     - Vcont at the ends of periods 1 to 6 (V)
     - Time points over 5.6 periods
   * - 20 ns (reference)
     - 0.899, 0.782, 0.690, 0.620, 0.566, 0.525
     - 35,255
   * - 200 ns
     - 0.899, 0.782, 0.690, 0.620, 0.566, 0.525
     - 11,230
   * - 500 ns (kept)
     - 0.899, 0.779, 0.688, 0.618, 0.564, 0.524
     - 9,658
   * - 1 us
     - 0.899, 0.782, 0.690, 0.620, 0.566, 0.521
     - 9,359
   * - 2 us (the lock bench's)
     - 0.989, 0.852, 0.745, 0.659, 0.596, then a boosted UP in period 6
     - 8,333

The startup bench keeps the windows, reltol, trtol and gear of the lock bench and a 500 ns
step, within 2 mV of the reference in these six periods for 16% more time points than 2 us.
This departs from the issue's instruction to use the lock bench's settings, for the reason
above. Its last periods, which the Tinf fit of ``make full`` reads, lie inside the windows,
where the two settings are alike.

Two instances side by side. The plan's second lever runs both start cases as two instances in
one deck, sharing time points. Measured at tt (2026-12-22), a period of the two instances took
about 46 s against about 8 s for one instance in the lock bench: each Newton iteration cost 3.7
times as much for twice the circuit, and the two cases needed 1.7 times the iterations of one.
The bench ran the cases one after the other instead, until the CI-time change made each case a
run of its own ("Run time").

Start-up at the CI corners
~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/pwll.toml startup --schematic --samples 0`` at the five CI corners, one
run each, on the bench of 6b948a9 (2026-12-22; the five runs and eight others shared an
eight-core machine and took 825 s to 980 s each). The CI run of 2fde226 printed the same
figures, and a run of this commit's bench at tt (2026-12-23) locked in the same periods. Every
case locked with no early stop, and no operating point was false.

.. list-table::
   :header-rows: 1

   * - Corner
     - From below: lock period
     - From above: lift of the preset, start value (V), lock period
     - lock_time_ms (startup_lock, lock_time)
     - Power-up: UP in the third period, bias
   * - tt
     - 31
     - 0.104, 0.7001, 31
     - 3.1
     - 100%, 0 mV
   * - ss, -40 C, 1.62 V
     - 36
     - 0.095, 0.6971, 35
     - 3.6
     - 100%, 0 mV
   * - ff, 125 C, 1.98 V
     - 28
     - 0.111, 0.7004, 29
     - 2.9
     - 100%, 0 mV
   * - sf, 125 C, 1.62 V
     - 31
     - 0.100, 0.7000, 31
     - 3.1
     - 100%, 0 mV
   * - fs, -40 C, 1.98 V
     - 30
     - 0.112, 0.7004, 30
     - 3.0
     - 100%, 0 mV

At the end of every power-up case UP and DN were clear and PHI set, the state just before a
rising edge with the ramp running. The bias generator's gates matched those of the block
started from its operating point to the seventh digit, as a block whose bias has started
should: the bias generator does not depend on Vcont.

The loop model of the plan gives 2.3 ms to 3.4 ms from 0 V and 2.2 ms to 2.9 ms from 0.3 V above
the lock point, over the corners and the res and cap corners. The transistor level locks from
below in 2.8 ms to 3.6 ms, within that span but for ss_cold. From above it takes 2.9 ms to 3.5 ms,
longer than the model, because the preset UP with REFCLK low re-arms the UP flip-flop after the
first FB, so the first rising edge sets UP for a whole high half: Vcont rose from 0.70 V to
0.89 V to 0.90 V in the first period at every corner before it came down, a start about 0.5 V
above lock rather than 0.3 V. The plan's model did not have that first period.

The first period from above has a ramp-time error of -37% to -40%, less than the second
(-54% to -56%) because Vcont rises in it. The no-progress rule compares period 6 with period 1:
the clean block shrank its error by 24% to 26% over those five periods at every corner.

Start-up at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/pwll_cross.toml startup --schematic --samples 0`` at the nine
corner crossings, one run each (2026-12-23; ss_cold_rc_high, ff_hot_rc_high and
ss_cold_rc_high_rdrift on the bench with a first run of 100 periods and before the
startup_start row, the other six on this commit's bench). Every case locked, no run stopped
early, and every power-up case held UP for 100% of the high half with the bias started (0 mV to
0.0001 mV).

.. list-table::
   :header-rows: 1

   * - Crossing
     - From below: lock period
     - From above: lift, start value (V), lock period
     - lock_time_ms
   * - tt
     - 31
     - 0.104, 0.7001, 31
     - 3.1
   * - ss_cold_rc_high
     - 52
     - 0.095, 0.8224, 48
     - 5.2
   * - ss_cold_rc_low
     - 22
     - 0.096, 0.5968, 24
     - 2.4
   * - ff_hot_rc_low
     - 18
     - 0.107, 0.5973, 20
     - 2.0
   * - ff_hot_rc_high
     - 45
     - 0.105, 0.8227, 42
     - 4.5
   * - sf_cold
     - 30
     - 0.100, 0.7000, 31
     - 3.1
   * - fs_hot
     - 32
     - 0.102, 0.7001, 33
     - 3.3
   * - ss_cold_rc_high at 11,817 Hz
     - 68
     - 0.093, 0.9173, 60
     - 6.8
   * - ff_hot_rc_low at 7,950 Hz
     - 11
     - 0.110, 0.5366, 14
     - 1.4

Every start from above lies within 0.5 mV of the sizing's lock value plus 0.3 V, read from each
run's "preset lift" line; the startup_start row now holds that difference within 20 mV at every
corner that signoff runs. At the res-high crossings the start from below needs more than 50
periods, which the bench's first run once was, and the second run of 200 periods took the two
cases past the bench's 60 minutes; the first run is 100 periods since. The start from above at
ss_cold_rc_high at 11,817 Hz was stopped in period 6 by the no-progress rule on the error alone
(run of 2026-12-22, "Start-up bench"); with the rule on Vcont's distance as well it locked in
period 60.

The plan's loop model gives no figure at the res-high crossings, where the transistor level
locks in 4.2 ms to 6.8 ms, inside the 20 ms of startup_lock. At ss_cold_rc_high (5.2 ms) and
at 11,817 Hz (6.8 ms) that is above the 5 ms of lock_time, a stretch row that is printed and
gates nothing.

Start-up in make full
~~~~~~~~~~~~~~~~~~~~~

``make full`` runs the startup bench at tt with the other three pairings of flip-flop and REFCLK
phase of each case, and fits the last ten ramp times of the start from below to
Tinf + A q^n, with q the lock bench's loop_factor (``python -m terramp tinf-check``). Runs of
2026-12-23 with ``signoff sim signoff/pwll.toml startup --corner tt --schematic --at ...``:

.. list-table::
   :header-rows: 1

   * - From below
     - Lock period
     - From above
     - Lift, start value (V), lock period
     - lock_time_ms
   * - DN set, REFCLK low
     - 31
     - DN set, REFCLK high
     - -0.209, 0.6976, 28
     - 3.1
   * - UP set, REFCLK high
     - 30
     - DN set, REFCLK low
     - -0.209, 0.6977, 28
     - 3.0
   * - UP set, REFCLK low
     - 29
     - UP set, REFCLK high
     - 0.104, 0.7001, 28
     - 2.9

Every pairing locked with the power-up case started (UP 100%, bias 0 mV). With the DN flip-flop
preset the pulse pulls Vcont down by 0.21 V before the first FB; the bench's first estimate of
that missed by 52 mV in a run of the bench with a single probe run (startup_start read
-52.1 mV), which is why the probe runs are repeated until they land within 5 mV. The third
pairing was run on the bench with a single probe run, whose first probe already landed within
5 mV, so it is the same run that the present bench makes.

Tinf. The tt start from below (``signoff sim signoff/pwll.toml startup --corner tt
--schematic``, on this change's bench before the repeated probe runs, which the start from below
does not use) against the lock bench's tt run of the same day: Tinf lies +0.0424% off
half a period against the lock bench's +0.0623%, a difference of -0.0199%, inside the 0.05% that
tinf-check allows (design review T3). The startup bench's step is 500 ns, not the lock bench's
2 us, but its last ten periods fall inside the breakpoint windows that both share.

Planted cases of the start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* pd_forced_fb_startup (tests/faults/pd_forced_fb.patch, run by signoff as a fault): in runs of
  the startup bench on the patched schematic at the five CI corners (2026-12-22), the power-up
  case ended with DN set and UP clear and held UP for 0% of the high half, and the start from
  below ended at the floor stop of its tenth period at every corner, Vcont having risen -0.02 mV
  to 0.92 mV in ten periods against 22.85 mV. The forced FB clears PHI at each falling edge with
  the ramp at 0 V, which the bench does not count as a crossing. Runs of an earlier version of
  the bench without that rule ended in period 7 by the no-progress rule, reading the forced FB as
  a ramp time error of -100%.
* pump_dn_open (tests/faults/pump_dn_open.patch, an own test at tt in
  tests/test_startup_dn_open.py): the DN boost branch alone brings Vcont down from 0.894 V to
  0.410 V over periods 2 to 33, where the loop rests with DN just longer than tb, a ramp time
  error of -2.40%; the no-progress rule ends the case in period 33, where neither the error nor
  Vcont's distance from the lock value has shrunk by 10% in five periods (run of 2026-12-23, 14
  min on an eight-core machine shared with seven other runs). The test runs 40 periods and at
  most 60 more. With the rule on the error alone the case had ended in period 6 (-35.5% after
  -37.7% in period 1), while Vcont was still falling 40 mV a period.

Run time
~~~~~~~~

CI must end within 60 minutes on two cores of the machine that runs it. ``.ci/run`` builds
everything, then runs ``make -j2 check``, which starts pytest beside signoff so that neither
waits for the other, and pytest runs the open DN switch's start (tests/test_startup_dn_open.py)
first. Each job runs under ``python -m terramp.cputime run``, which samples its process tree every
20 ms, and at its end CI prints the wall, user and system seconds of the build, of pytest and of
each signoff check, with the time of signoff's own processes, the time of processes that ended
between two samples, and the total of ``.ci/run``. A process counts to the check whose folder it
ran in: build/signoff/NAME/CHECK, cells/CELL for the extraction and netgen of LVS, cells/CELL/rc
for the rc extraction of pex, and a fault copy or faults/ for the faults check. A record or a
signoff report that cannot be read fails CI. tests/test_cputime.py prints a stand-in check that
burns 1.5 s of CPU within 10% of the time the stand-in measured itself.

Where the time goes. ``python -m terramp.profile`` reruns three decks at tt with ``rusage all``:
one locked period of the lock bench (from the Vcont its search found), the first six periods of
the start from above (preset as the bench presets it), and the whole pd bench. Each deck also
runs with every res_xhigh_po body of the block replaced by a linear resistor of its typical value
(a profiling variant only, never a bench), which gives the share of the kit's resistor model,
with KLU, and for the startup deck without the lock monitor's sources. The runs below were made
on 2026-12-23, one thread on an otherwise idle core (a CI run used two other cores), from the
run folders of ``signoff sim signoff/pwll.toml BENCH --corner tt --schematic --samples 0`` on the
trees of a5811bf (92 res_xhigh_po bodies in the block) and b1ce561 (52). Seconds are ngspice's
own transient analysis time and its part in device evaluation (load), and the process's CPU time.

.. list-table::
   :header-rows: 1

   * - Deck
     - Tree
     - Time points accepted, rejected
     - Newton iterations
     - Analysis (s), of it load and matrix
     - Linear resistors (s)
     - KLU (s)
     - No monitor (s)
   * - Lock, one locked period
     - a5811bf
     - 1,168, 296
     - 4,926
     - 6.80, 5.08 and 0.57
     - 2.66
     - 6.21
     -
   * - Lock, one locked period
     - b1ce561
     - 1,172, 310
     - 5,028
     - 4.89, 3.65 and 0.57
     - 2.67
     - 4.93
     -
   * - Start from above, six periods
     - a5811bf
     - 11,150, 2,340
     - 41,161
     - 59.46, 43.66 and 4.89
     - 21.99
     - 60.65
     - 62.26
   * - Start from above, six periods
     - b1ce561
     - 10,884, 2,217
     - 39,908
     - 42.43, 31.01 and 4.59
     - 22.90
     - 44.20
     - 43.88
   * - pd bench
     - a5811bf
     - 9,756, 1,155
     - 35,261
     - 85.11, 62.36 and 10.67
     - 43.48
     - 70.51
     -
   * - pd bench
     - b1ce561
     - 9,781, 1,180
     - 35,590
     - 74.33, 54.16 and 10.06
     - 44.84
     - 62.61
     -

Device evaluation takes three quarters of every run and the sparse matrix about a tenth. With
92 bodies the kit's res_xhigh_po model took 61% of a locked period and 63% of a period of the
start from above: each segment is a behavioural body whose value depends on its own voltage and
on the substrate's, between two head resistors and two parasitic capacitors, and it is
evaluated at every Newton iteration. Without the lock monitor's sources the six periods took 3%
to 5% longer, so the monitor costs nothing measurable. A fifth to a quarter of the time points
are rejected in the closed-loop decks, and an eighth in the pd bench.

Levers measured. Each was held to the reference at tt, ss_cold and ff_hot as the step study was:
the lock bench's figures at its three RAMP loads within a tenth of each row's margin, and in the
startup bench every case locking in the same period within one, with start values within 2 mV.
The reference is the fresh-clone CI run of a5811bf, whose benches lie within 0.1% of the 20 ns
runs of the step study. The runs were ``signoff sim`` at the three corners on copies of the tree
(2026-12-23, six to eight runs at a time on eight cores).

.. list-table::
   :header-rows: 1

   * - Lever
     - Against the reference
     - Kept
   * - Fewer and longer segments: res_rbias and res_cmpload in 6, res_biasgen in 8, each solved
       for its value (res_biasgen 1.4732 Mohm against 1.4731 Mohm), 52 bodies in the block
       against 92; DRC, LVS and extraction clean, nodesets refitted (largest misfit 99.4 mV, as
       before)
     - Lock: Vcont within 0.07 mV, loop_factor within 0.0001, ramp time within 0.0004%, peak
       within 0.0018%, supply within 0.0004 uA, widest pulse within 0.19 ns at every corner and
       load. Startup: every case locked in the same period (tt 31 and 31, ss_cold 36 and 35,
       ff_hot 28 and 29), start values within 0.014 mV. A locked period costs 28% less, six
       periods from above 29% less, the pd bench 13% less.
     - Yes
   * - KLU (``.option klu``)
     - Lock: identical figures at tt, and within 0.0002 in loop_factor, 0.0005% in ramp time
       and 0.25 ns in the widest pulse at ss_cold and ff_hot. Startup: at ss_cold the start from
       above took one more preset probe and began 2.7 mV from where the default solver began it
       (-0.12 mV against -2.87 mV), which misses the 2 mV bar, and the start from below at tt
       had run more than 14 CPU-minutes when it was stopped, where the same run without KLU
       ended within 6 minutes in the same run set. The profile shows no saving once the segments
       are fewer (4.93 s against 4.89 s a locked period, 44.20 s against 42.43 s for six periods),
       and ngspice stopped on the stand-in blocks of the bench tests with "doAnalyses: out of
       memory". The pd bench with KLU printed the same figures within 0.15 ns at four corners,
       but at ff_hot it had run 11 CPU-minutes when it was stopped, against 84 s without.
     - No (design review N23)
   * - Each start case its own run (case = 0, 1 or 2 through ``at``)
     - The same decks, one case each; the power-up case judges its bias against a 1 us run with
       the start from below's preset
     - Yes; it spreads the cases over the cores and removes the longest run
   * - Mismatch samples from the typical lock (benches/lock_typical.inc): the first run at the
       typical lock relative to the sizing's value, the first step with the typical loop_factor
     - Samples 1 to 4 at tt against the full search on the same tree (``signoff sim ... lock
       --samples 4``, full search by forcing the sample switch off): 9 runs against 12. At
       sample 1 (lock 2.1 mV below the typical) Vcont within 1 uV, peak within 0.0002%, ramp time
       within 0.0002%, loop_factor within 0.0033; at sample 3 (1.1 mV above) Vcont within 57 uV,
       peak within 0.014%, ramp time within 0.014%, loop_factor within 0.0049, widest pulse within
       7.1 ns. Every difference lies inside the search's own tolerance of 100 uV in Vcont; only
       loop_factor, which no sample row judges, moves by more than a tenth of its row's margin
       (0.0044), because its secant spans other points
     - Yes
   * - pytest beside signoff, the DN companion first
     - The DN companion now runs only the start from above: 310 s on one core (it ended by
       the no-progress rule in period 33, as before)
     - Yes

Settings that the step study rejected were not tried again.

CI before and after. Two fresh clones, each run with ``taskset -c 0,1 bash .ci/run`` and an empty
HOME on this eight-core machine (2026-12-23), while simulations of this change ran on the other
cores: a5811bf, which already ran pytest beside signoff and printed these times, with the benches
as they were, and b1ce561, with the levers above. The run of b1ce561 failed one planted case
(pump_switch_open: the pump bench met a false operating point at tt under the fault and voided
that run, design review N24), which c4bb73f mends; its times stand for the benches here.

.. list-table::
   :header-rows: 1

   * - Check
     - a5811bf wall (s)
     - a5811bf CPU, user and system (s)
     - b1ce561 wall (s)
     - b1ce561 CPU (s)
   * - Build
     - 24
     - 28
     - 21
     - 24
   * - pytest, beside signoff
     - 1,264
     - 815
     - 841
     - 589
   * - primitives: every check
     - 46
     - 62
     - 39
     - 57
   * - pwll drc, lvs, pex
     - 16, 78, 78
     - 13, 6, 4
     - 54, 69, 75
     - 11, 5, 4
   * - pwll spec
     - 3,485
     - 5,964
     - 2,662
     - 4,345
   * - pwll faults (seven entries after, six before)
     - 1,018
     - 1,930
     - 846
     - 1,524
   * - pwll: signoff's own processes
     -
     - 69
     -
     - 228
   * - All of .ci/run
     - 4,574 (76.2 min)
     - 9,054
     - 3,570 (59.5 min)
     - 6,926

The CPU time of the spec and faults checks, by bench, from the same records:

.. list-table::
   :header-rows: 1

   * - Work
     - a5811bf CPU (s)
     - b1ce561 CPU (s)
   * - startup, five corners (about 420 periods)
     - 3,923, 9.35 s a period
     - 2,985, 7.12 s a period
   * - lock, 15 searches and 30 samples
     - 1,248 (134 one-period runs, 92 of them in samples)
     - 736 (103 runs, 64 of them in samples)
   * - pd_forced_fb, pd_forced_fb_startup
     - 510, 592
     - 539, 268
   * - cramp_cut, converter_mirror_wide, pump_swapped
     - 401, 238, 128
     - 303, 175, 99
   * - pd bench
     - 409
     - 384
   * - comparator_trip, comparator, pwm, pump and the rest
     - 383
     - 239

The longest single run of b1ce561 was the start from below at ss_cold, 340 s of wall time,
against the 924 CPU-seconds of the whole startup run at ss_cold before. A period costs 7.1 s of
CPU in CI against 9.4 s before; on one thread of an idle core it costs 4.9 s locked and 7.1 s
far from lock (the profile above), against 6.8 s and 9.9 s.

Projection with the top cell. The closed-loop work of b1ce561 is 5,051 CPU-seconds: the
startup bench (2,985), the lock bench (736), the closed-loop faults (cramp_cut,
converter_mirror_wide, pump_swapped and pd_forced_fb_startup, 845), the DN companion in pytest
(about 310) and pump_switch_open against ramp_time, which comes with the top cell (up to 25
periods, about 175). The rest of the run is about 2,050 CPU-seconds, and b1ce561 kept both cores
97% busy. With every closed-loop period on the extracted top cell at 1.0 times its schematic cost
the run comes to about 7,100 CPU-seconds, 61 minutes on two cores of this machine, and at 1.7
times to about 10,640, 91 minutes, before the top cell's own DRC, LVS and extraction. Both pass
60 minutes. The next levers of the plan, with what each is expected to save:

* Fewer periods (the plan's second lever): a boost of six or seven times the pump current
  shortens the boosted part of each start, about a quarter of its periods by the period model,
  so about 105 of the 420 startup periods, some 750 CPU-seconds at today's cost and 1,270 at
  1.7 times. It needs the idle boost branches switched off while the boost is off, and the
  startup and lock rows run again.
* The resistor of pd_logic's blanking delay as a cell of its own in two segments (res_boost's
  first pattern) when pd_logic is laid out: 6 of the block's 52 bodies and 24 of the pd bench's, about
  5% of each closed-loop period and 13% of the pd bench, some 350 CPU-seconds.
* Sub-block benches that closed-loop rows already cover at the same corners run fewer cases
  (the plan's fifth lever): the pd bench and its planted case take 923 CPU-seconds, and its
  power-up cases repeat what the startup bench judges.

The fresh-clone CI of 7507561 (the last commit of these levers) passed on two cores in 4,055 s
(67.6 min) of wall time and 7,651 CPU-seconds, with pytest at 1,226 s, pwll spec at 3,026 s
(5,020 CPU-s) and pwll faults at 950 s (1,620 CPU-s). Five to eight other simulations ran on the
machine's other cores throughout, and the CPU-seconds of the same work grew with them (6,943 in
the run of 50a56db, with fewer beside it), so this time measures a loaded machine more than the
change. The CI service ran the same commit in 1,466 s.

A lever found since: the primitives' subcircuits carried their shorted dummies, which signoff's
LVS drops and every closed-loop run evaluated (14 of the block's 52 res_xhigh_po bodies, 10
transistors and 44 MiM units). The subcircuits now leave them out (design review N29); the lock
bench at tt and the start from above at tt give the same figures as before. By the profile's
shares (res_xhigh_po bodies about 46% of device evaluation, device evaluation about three
quarters of a run) the bodies alone should save about 9% of a closed-loop period. Timed runs of
one lock search before and after, five pairs on one core of the loaded machine, spread by more
than the change (22 s to 28 s for each), so no measured saving is given. The tap cells of
pd_logic and boostdly add 14 decoupling nfets to the block's 277 other transistors (design
review N28).

Layout of the cells
-------------------

The PWM core, the bias generator, the pump and the comparator are drawn from their netlisted
schematics by ``python -m terramp blocks`` (``make blocks``), so a device size lives in the
schematic only and LVS compares the layout with the same file. terramp/netlist.py reads
build/spice/CELL.spice into devices (model, W, L, finger count, terminals) and subcell instances.
terramp/blocks/draw.py places the MOS devices of one bulk net in a row inside their own tap ring,
splits a device into fingers of at most 10 um, places the primitives (mirror_plvt_pwll,
diffpair_plvt_ota, res_rbias, res_biasgen, diffpair_n_comp, res_cmpload) from their own GDS and
draws the OTA's Miller MiM on its own plate. Every row is wired on metal1 tracks in a channel
above it, which takes the gates, and one below it, which takes sources, drains and bulks, through
metal2 stubs. A net that reaches more than one channel is joined by a metal2 column, beside its
own pins where the rows leave room and right of the rows where they do not. Every net carries its schematic name on its track, and the ports are metal1 labels there.
terramp/blocks/cells.py gives each cell's rows.

The cells use these options of the drawer: the comparator all five, pwm_core ``orientation`` and
``beside``, and the bias generator and the pump ``beside``.

.. list-table::
   :header-rows: 1

   * - Option
     - Effect
   * - ``edge``
     - subcell instances stand in a column right of the rows and the columns, and join the first
       row's lower channel, or the last row's upper channel when their ports are on top
   * - ``orientation``
     - an instance is mirrored left to right (``h``), its side ports then climbing a staircase on
       its right, or turned upside down (``v``)
   * - ``raised``
     - a ring is drawn against the top of a taller row, so that its gates reach the upper channel
       by short stubs
   * - ``left``
     - the tracks of the named ports run to the cell's left edge, where their labels sit
   * - ``beside``
     - a net that reaches several channels is joined by a column among its own pins, at the x that
       adds the least track and clears every other stub, crossed instance, crossed gate cell with
       metal2 of its own (edgeff) and column, and only falls back to a column right of the rows
       where no such x exists. Rows then need not reach the right edge, and tracks in one
       channel can share

.. list-table::
   :header-rows: 1

   * - Cell
     - Rows, lowest first
     - Size (um)
     - Area (um2) against the plan's area table
     - Ports
   * - pwm_core
     - res_rbias upside down and mirror_plvt_pwll mirrored left to right; the Miller MiM, the
       nfets, diffpair_plvt_ota and the pfets (OTA current sources, cascodes and their bias)
     - 193.9 x 84.0
     - 16,287 against 15,000, a listed miss (19,989 as first drawn)
     - VDD, VSS, VCONT, IBOTA, OTAOUT, GATE, OVERRIDE, ICONST, PGATE, IRAMP, ICONV
   * - biasgen
     - the pfets; the nfets and res_biasgen
     - 79.0 x 50.0
     - 3,952, under Cp with the pump (4,261 as first drawn)
     - VDD, VSS, ICN, ICP, IOTA, IFLOOR
   * - pump
     - the pump's pfets, the switches in a p-well on VDUM over deep n-well, the pump's
       nfets; the VDUM follower and its load
     - 114.0 x 35.2
     - 4,007, under Cp with the bias generator (4,694 as first drawn)
     - VDD, VSS, VCONT, PGATE, IFLOOR, UPON, UPOFF, DNON, DNOFF, BUPON, BUPOFF, BDNON, BDNOFF
   * - comparator
     - the bias nfets (XMNB, XMT1, XMT2); the third stage's nfet mirror, the push nfet and the
       NOR's nfets; the third stage's pfets, the push source and the NOR's pfets; the bias pfet,
       the second stage's diode loads and the third stage's tail; diffpair_n_comp mirrored with
       the second-stage pair raised beside it. The two res_cmpload stand upside down in the edge
       column
     - 52.5 x 83.75
     - 4,397 in all, 2,393 beside the loads' column against 2,750
     - VDD, VSS, INP, INN, ICN, ICP, RESET, B

.. figure:: layout_pwm_core.png

   pwm_core, drawn by ``make plots`` (terramp/plots.py) from build/gds/pwm_core.gds.

.. figure:: layout_biasgen.png

   biasgen, drawn by ``make plots``.

.. figure:: layout_pump.png

   pump, drawn by ``make plots``.

.. figure:: layout_comparator.png

   comparator, drawn by ``make plots``. The two loads stand in the column on the right, the pair
   at the top left.

The areas are signoff's figures (``signoff run signoff/pwll.toml --only drc,lvs,pex``,
2026-12-23), the first-drawn ones from the same command before the cells took columns beside
their pins. tests/test_area.py holds the bias generator and the pump, stacked, to Cp's footprint
(123.9 um x 93.1 um; 114.0 um wide and 85.2 um high together) and lists pwm_core over its entry
as a strict xfail.

pwm_core misses the 15,000 um2 that the plan gives it once its columns stand beside their pins
(design review F1). The mirror is 51.8 um high and, with the staircase of its side ports,
176.9 um wide. res_rbias is 51.3 um high, so it stands beside the mirror. Turned a quarter it is
51.3 um long, and the lower row, with the pfets (85.8 um), diffpair_plvt_ota (58.5 um), the nfets
(23.8 um) and the Miller MiM (20.6 um), has no room for it within the mirror's width. In a third
row it costs more height than its 12.4 um of width saves: the best of four such arrangements
came to 18,205 um2. The MiM is 18.4 um high and sets the lower row's height, so the two rows and
the gaps of their channels take 75.6 um before any track. The lower row is 194.6 um long, and at
that width 15,000 um2 leaves 1.4 um, two track pitches, for the four channels, which hold
fourteen tracks for the thirteen nets that reach two channels. Even at the 189.4 um of the mirror
and res_rbias it would leave six. The entry needs the MiM drawn over a ring of the lower row,
which the drawer cannot place yet. tests/test_area.py
also holds the comparator to its entry of 2,750 um2 outside its two loads. The loads' column is
23.8 um wide and goes under Cp, and beside it the cell is 28.6 um wide over its full 83.6 um
height (2,393 um2 by the drawer's box), of which the rows and their channels take 28.6 um x 70.1
um (2,007 um2). The loads set the height, and the rows stand 13.5 um above the column's foot,
because the loads' terminals meet the pair row's upper channel at the top. The block's 60,000 um2
limit is judged when the top cell is drawn; the stacked cap_mim_m3_2 over Cp is the plan's lever
if it is needed.

Floorplan rules that the cells keep. The pump and the bias generator use li1, metal1 and metal2
only (tests/test_blocks.py), because they go under Cp. The pump's eight switch nfets sit in a
p-well tied to VDUM over deep n-well, with an n-well ring on VDD (design review N11). The pump's
current sources sit beside their switches, and the switch nodes (XUP, XDN, XUPB, XDNB) take the
tracks nearest the row with an empty track beside them, because the charge that their wiring
holds goes into Vcont at every pulse. In a first arrangement with the switch nodes routed like
any other net, XUP held 26.7 fF and XDN 17.8 fF of wiring; the arrangement above holds 6.1 fF
and 6.0 fF (Magic's extraction of the cell alone, all coupling counted). The 20 ns pulse pair
reads 6.2 ns to 16.6 ns after extraction at the CI corners, against 7.5 ns to 10.8 ns on
the schematic ("Rows after extraction"). With columns beside their pins XUP and XDN still hold
6.1 fF and 6.0 fF.

The comparator keeps to li1, metal1 and metal2, with its primitives (tests/test_blocks.py), so
that its loads can go under Cp. Its inputs INP and INN leave at the left edge, which faces the
Cramp array, and the internal ramp reaches INP (XCMP in xschem/pwll.sch). The first stage's
outputs O1M and O1P, which the lock bench gives nodesets, carry labels, like every other net of
the cell. The 3.2 Mohm loads drive O1M and O1P, so every femtofarad there costs about 3 ns of
delay. diffpair_n_comp is therefore mirrored, so that its drains leave on the side that faces the
loads, the loads stand upside down with their terminals in the pair row's upper channel, and the
second-stage pair (XMI2A, XMI2B) is raised beside the diffpair, so that O1M and O1P each stay in
one channel.

.. list-table::
   :header-rows: 1

   * - Port or label
     - Layer
     - Place from the cell's lower-left corner (um)
   * - INP, INN
     - metal1
     - 0.0, 82.1 and 0.0, 81.5, on the left edge
   * - VDD, VSS
     - metal1
     - 22.3, 83.3 and 22.9, 82.7, the pair row's upper channel
   * - ICN, ICP
     - metal1
     - 2.7, 21.8 and 4.9, 45.1
   * - RESET, B
     - metal1
     - 9.7, 32.3 and 9.0, 23.9
   * - O1M, O1P (labels)
     - metal1
     - 20.5, 82.1 and 19.9, 81.5

DRC (Magic and KLayout decks), LVS and extraction are clean for the four cells in
``signoff run signoff/pwll.toml --only drc,lvs,pex`` (2026-12-23).

Rows after extraction
~~~~~~~~~~~~~~~~~~~~~

The cells' rows are judged on their extracted netlists with c parasitics (below). Each figure
is the worst over the bench's points. The schematic's are from ``signoff sim signoff/pwll.toml
BENCH --corner C --schematic``, and the extracted ones from ``signoff sim signoff/pwll.toml ota
pwm bias pump pd``, each row at its own corners, on the cells redrawn with columns beside their
pins (2026-12-23). pwm_formula and pwm_gain are judged at tt only, and the other corners give
the figures that the same runs printed.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt: schematic, extracted
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - loop_phase_margin (>= 45 deg)
     - 73.4, 69.9
     - 73.6, 70.2
     - 72.4, 68.8
     - 72.3, 68.7
     - 73.1, 69.6
   * - ota_unity_gain (>= 100 kHz)
     - 432, 426
     - 382, 377
     - 487, 479
     - 455, 448
     - 444, 438
   * - pwm_formula (within 5%)
     - -1.30, 0.15
     - -1.29, 0.17
     - -3.79, -2.37
     - -1.55, 0.13
     - -1.37, 0.09
   * - follow_error (within 1 mV)
     - -0.156, -0.156
     - -0.165, -0.165
     - -0.150, -0.150
     - -0.151, -0.151
     - -0.160, -0.160
   * - pwm_gain (within 10%, tt)
     - -1.23, 0.21
     -
     -
     -
     -
   * - bias_start (<= 20 us)
     - 11.26, 11.62
     - 14.08, 14.84
     - 11.34, 11.72
     - 10.66, 12.08
     - 11.56, 11.96
   * - bias_supply (<= 0.4 uA, tt)
     - 0.263, 0.263
     -
     -
     -
     -
   * - pump_pair (within 50 ns)
     - 8.9, 10.9
     - 10.1, 16.6
     - 8.4, 7.1
     - 7.5, 6.2
     - 10.8, 15.8
   * - pump_mismatch (within 20%)
     - -5.0, -5.0
     - 6.3, 6.3
     - -5.1, -5.1
     - -5.3, -5.4
     - 6.5, 6.5
   * - pump_boost (within 10%)
     - -0.16, -0.23
     - -2.86, 2.52
     - -0.37, -0.40
     - -0.34, -0.41
     - -0.17, -0.23
   * - pump_vdum (<= 100 mV)
     - 46.1, 45.3
     - 40.7, 42.1
     - 53.9, 51.4
     - 47.9, 51.1
     - 45.6, 39.3
   * - pump_leakage (within 10 pA, ff_hot)
     -
     -
     - -7.63, -7.57
     -
     -
   * - ota_rbias_headroom, pwm_rbias_headroom (>= 0 V)
     - 0.240, 0.240
     - 0.240, 0.240
     - 0.240, 0.240
     - 0.240, 0.240
     - 0.240, 0.240

Every row is met after extraction at the five CI corners. The loop phase margin loses about 3.5
degrees to the wiring of the OTA (7 degrees as first drawn), and the pulse pair gains up to
6.5 ns from the charge that the switch nodes' wiring takes into Vcont. At the nine corner
crossings (``signoff sim signoff/crossings/pwll_cross.toml ota pwm bias pump``, 2026-12-23, on
the redrawn cells) every row of the three cells is met on the extracted netlists but the OTA
bench's two at ss_cold_rc_high and ss_cold_rc_high_rdrift. There ngspice reports an overflow of
``^`` in the body of the kit's res_xhigh_po during the operating point, which voids the run,
although gmin stepping recovers and the run prints 71.4 degrees and 294 kHz. The cells as
first drawn (3d96e85) give the same error at ss_cold_rc_high in the same tree. pwm_gain, which
only tt judges, reads -27% to +31% at the res and cap crossings as on the schematic.
pump_leakage at fs_hot reads 9.42 pA (9.72 pA on the schematic), the thinnest margin of the
pump.

False operating points. The kit's res_xhigh_po lets ngspice settle with Rbias's top at about
100 kV. The OTA and pwm benches print Rbias's top and its headroom inside the supply
(rbias_top_v, rbias_headroom_v) with own rows (ota_rbias_headroom, pwm_rbias_headroom) that hold
it between VSS and VDD; the pwm bench reads it in each of its seven runs at the ramp's release
and keeps the run nearest a rail, and the OTA bench reads it at each of its three points. The
bias bench holds the bias generator alone, without Rbias, and has no probe. On the extracted
pwm_core the OTA bench at the sf_cold crossing settled with Rbias's top at 125 kV at 0.4 V, and
the pump bench with rc parasitics at fs_cold with 133 kV at 0.24 V, where the pump then gave a
sixth of its current. The OTA bench now starts such a point again 10 uV higher, up to three runs
(0.40001 V settled), and the pump bench stops when Rbias's top lies more than 0.1 V from Vcont,
at its operating point or at the start of its transient. tests/test_rbias_probe.py and
tests/test_pump_bench.py run both on stand-in blocks just either side of their bounds.

Comparator after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator's rows at the five CI corners, on the schematic (``signoff sim signoff/pwll.toml
comparator comparator_trip ramp_charge --schematic``) and on the extracted cell with c
parasitics (the same without ``--schematic``), 2026-12-23. Each cell gives the schematic figure
first. The delay is the longer of the bias generator's currents and the silicon drift's.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - comparator_delay (<= 150 ns)
     - 92.4, 236.4
     - 110.8, 276.6
     - 86.0, 220.0
     - 88.1, 223.2
     - 104.1, 262.9
   * - comparator_offset (within 1 mV)
     - 0.001, 0.091
     - 0.003, 0.093
     - -0.001, 0.071
     - 0.004, 0.079
     - -0.002, 0.081
   * - comparator_offset_silicon (within 1 mV)
     - 0.001, 0.090
     - 0.003, 0.093
     - -0.002, 0.068
     - 0.003, 0.077
     - -0.002, 0.089
   * - comparator_offset_sigma (<= 3 mV, tt, 30 samples)
     - 2.16, 2.24
     -
     -
     -
     -
   * - comparator_hysteresis (within 0.5 mV)
     - 0.101, 0.255
     - 0.100, 0.279
     - 0.092, 0.221
     - 0.092, 0.223
     - 0.100, 0.259
   * - comparator_reset (<= 0.1 V)
     - 7e-7, 6e-7
     - 6e-9, 6e-9
     - 4.0e-4, 3.3e-4
     - 1.4e-5, 1.2e-5
     - 7e-8, 6e-8
   * - comparator_supply (<= 1.2 uA, tt)
     - 0.972, 0.972
     -
     -
     -
     -
   * - comparator_input_charge (34.6 fC to 44.6 fC)
     - 39.60, 53.26
     - 39.02, 52.65
     - 40.69, 54.38
     - 39.78, 53.37
     - 39.55, 53.19

The offset, offset sigma, hysteresis, reset and supply rows are met after extraction, and their
pending rows are gone. The delay and the input charge are missed at every corner and stay in
signoff/pending with these figures.

The delay grows by about 145 ns at tt. The first stage's loads are 3.2 Mohm, so its outputs' time
constant is about 3 ns for each femtofarad on O1M or O1P, and the drain wiring of
diffpair_n_comp alone holds 14.0 fF on D1 (7.9 fF of it to the source bus) in the pair's own
extraction. A run of benches/comparator.sp at tt on the schematic with only the pair's extracted
netlist (rc) put in place of its generated subcircuit gave 154 ns, so the row cannot be met with
this pair and this first stage whatever the cell's wiring does. The cell's own wiring adds about
80 ns more. Six arrangements were drawn and run at tt with c parasitics, from 446 ns (the first
draw, with every column right of the rows) to the 236 ns of the cell as built. In the cell
as built O1M holds 21.6 fF and O1P 18.6 fF in all. In runs of the bench's deck at tt with the
capacitors of some nets taken out of the extracted netlist, the delay fell to 157 ns without O1M and O1P, to 196 ns
without O3, O4 and D3, and to 212 ns without the tail nodes S1, S2 and S3, so the first stage's
outputs carry most of what is left.

The input charge grows by about 13.7 fC. The gate buses of diffpair_n_comp hold 10.1 fF of INP in
the pair's own extraction, 4.6 fF of it to INN, and the cell's INP wiring across the pair to the
left edge adds 2.2 fF more. The RAMP trim is sized for the schematic's 39.6 fC (terramp/sizing.py),
so when the top cell uses the laid-out comparator, the trim must be sized again from the extracted
figure. Before the pair was mirrored its inputs left it on the left and INP read 51.3 fC at tt,
but O1M and O1P then crossed the whole row and the delay read 322 ns.

INP's wiring. tests/test_blocks.py finds from the top level's netlist that the internal ramp
(RAMP_INT) reaches the comparator's INP, draws INP's tracks, stubs and vias of the comparator cell
alone and extracts them with Magic, which gives 2.241 fF against the 2.251 fF that
terramp/wiring.py computes from their merged metal1 and metal2 areas and perimeters and the
nominal figures of the kit's Magic tech file (metal1 25.78 aF/um2 and 40.57 aF/um, metal2
17.5 aF/um2 and 37.76 aF/um, metal2 counted only where no metal1 of the net lies under it). The
test holds the ratio within 0.9 to 1.1. In the whole cell INP holds 13.2 fF, 6.4 fF of it to INN
and 3.8 fF to VSS (the same test, Magic's extraction of the cell alone).

At the nine corner crossings (``signoff sim signoff/crossings/pwll_cross.toml comparator
comparator_trip ramp_charge``, with and without ``--schematic``, 2026-12-23) the extracted
comparator misses two rows at every crossing and meets the rest.

.. list-table::
   :header-rows: 1

   * - Row missed
     - Schematic
     - Extracted
     - Worst crossing
   * - comparator_delay (<= 150 ns)
     - 66.2 ns to 127.8 ns
     - 174.4 ns to 314.9 ns
     - ss_cold_rc_high (and its rdrift twin)
   * - comparator_input_charge (34.6 fC to 44.6 fC)
     - 38.9 fC to 40.5 fC
     - 52.5 fC to 54.1 fC
     - ff_hot_rc_low (and its rdrift twin)

Of the rows met there, the offset read at most 0.098 mV (0.123 mV with the silicon drift, both at
sf_cold), the hysteresis at most 0.288 mV (ss_cold_rc_high) and the reset at most 0.22 mV (fs_hot).

Run time and parasitics
~~~~~~~~~~~~~~~~~~~~~~~

Each bench of the three cells at tt, in seconds of ``signoff sim`` (2026-12-23, on an
eight-core machine shared with four to eight other runs):

.. list-table::
   :header-rows: 1

   * - Bench
     - Schematic
     - rc
     - c (kept)
   * - ota
     - 1.3
     - 11.4
     - 2.9
   * - pwm
     - 12.1
     - 46.6
     - 13.9
   * - bias
     - 3.2
     - 8.8
     - 3.3
   * - pump
     - 5.4
     - 32.6
     - 9.2

Every bench ran more than twice as long on rc as on the schematic, so c was tried, as the plan
asks. At the five CI corners every figure of the four benches agreed between rc and c within a
tenth of its limit: the largest differences were 1.9 ns in pump_pair (a tenth of the limit is
5 ns), 0.03% in pwm_formula and 0.03% in pwm_gain. The pump bench with rc met the false
operating point above at fs_cold and gave no comparison there. On the cells redrawn with columns
beside their pins the four benches were run again at the five CI corners with rc (``signoff sim``
with a copy of signoff/parts/pwll.toml without the three cells' ``parasitics = "c"``,
2026-12-23), and every figure again agreed with c within a tenth of its limit: the largest
differences were 1.4 ns in pump_pair, 0.42 pA in pump_leakage, 0.014% in pwm_formula and 0.016%
in pwm_gain, and this time the pump bench met no false operating point. The three cells are
extracted with c parasitics. The lock and startup benches hold the whole block, whose top cell has no layout,
so they run on the schematic and their time does not change (lock at tt: 31.6 s on the
schematic and 33.7 s in the same run set).

The comparator's benches at tt, one at a time, in seconds of ``signoff sim CONFIG BENCH --corner tt
--samples 0 -j 1`` (2026-12-23, on three cores of an eight-core machine shared with other runs).
The rc runs took a copy of signoff/parts/pwll.toml without the comparator's ``parasitics = "c"``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Schematic
     - rc
     - c (kept)
   * - comparator
     - 11.1
     - 35.7
     - 13.3
   * - comparator_trip
     - 4.2
     - 13.5
     - 5.8
   * - ramp_charge
     - 2.3
     - 7.9
     - 3.7

Each of the three ran 3.2 to 3.5 times as long on rc as on the schematic, so c was tried. Both
were run at the five CI corners with the 30 mismatch samples (``signoff sim`` of the three
benches with each configuration, 2026-12-23), and every figure agreed within a tenth of its
row's limit. The largest differences were 0.17 ns of delay at sf_hot (a tenth is 15 ns),
0.006 mV of hysteresis at fs_cold (0.05 mV), 0.005 mV of offset at fs_cold (0.1 mV), 0.0014 mV of
offset sigma (0.3 mV), 0.001 fC of input charge (0.5 fC, a tenth of its 5 fC half-window) and
0.12 mV at the reset (10 mV). The comparator is extracted with c parasitics.

Vcont's wiring in the pump. tests/test_blocks.py draws Vcont's tracks, stubs and vias of the
pump cell alone and extracts them with Magic, against a figure that the test computes from their
metal1 and metal2 areas and perimeters with the kit's area (25.78 and 17.5 aF/um2) and perimeter
(40.57 and 37.76 aF/um) capacitances, and holds the extracted figure within 0.75 to 1.05 of it.
As first drawn it was 15.21 fF against 17.56 fF. With columns beside their pins Vcont's wiring is
5.22 fF against 8.25 fF (0.63), and the test is a strict xfail. Most of the net is now four
metal2 stubs 0.7 um to 1.6 um apart and one column, and Magic takes the stubs' fringe to the
substrate as shielded by each other: four such stubs joined by a bar, drawn alone, extract at
0.55 of the computed figure, and one of them alone at 1.00. In the whole cell Vcont holds
20.2 fF (40.1 fF as first drawn), most of it to VDD (3.8 fF), VDUM (2.9 fF), XUPB (2.4 fF) and
VSS (2.1 fF), and 1.5 fF to XUP and 0.7 fF to XDN, the switch nodes that move at every pulse.

Planted case. pump_switch_open (tests/faults/pump_switch_open.patch) leaves out the via1
between the drain of the main UP switch and its wire in the drawer, and two signoff faults apply
it: pump_switch_open must fail pump_mismatch and pump_switch_open_lvs must fail LVS. Until
2026-12-23 the patch named only the device (XMSU1), which the bias generator's start-up pfet is
also called, so it opened a via there too; it now names the pump cell, and a patched build
fails LVS in the pump alone, with the UP switch's drain a net of its own (design review N22). In runs of the
pump bench on the patched cell at the five CI corners (2026-12-23) pump_mismatch read -202% to
-207%, against -4.9% to 6.5% on the clean cell. The switch's open drain is a floating node, and
in the first CI run with the fault the override operating point at ss, -40 C ended with the
kit's resistor body out of range, which voided that run and left the fault uncaught; the pump
bench now puts 1e15 ohm from every node to ground (``.option rshunt``), which moved the clean
figures by under 0.01 pA of leakage and 0.0002 ns of pair error. The plan's target for the
fault, the start from below ended by the no-progress rule, needs the top cell, because the
startup bench holds the whole block.

Gate cells and pd_logic
~~~~~~~~~~~~~~~~~~~~~~~

pd_logic and the two boost delays are built from own gate cells. terramp/blocks/gates.py draws
inv1, nand2, nor2, nor3 and edgeff from their xschem schematics on one template: 4.0 um high on a
0.46 um site (terramp_core, in build/lef/site.lef), VSS and VDD rails of 0.48 um on metal1 at the
bottom and top edges, which join by abutment, the nfets in one diffusion strip near VSS and the
pfets in one strip under VDD, one vertical poly line for each input and a diffusion contact
between the poly lines wherever a supply or the output needs one. The generator orders the
inputs so that both chains share every diffusion, and refuses a gate whose inputs do not each
drive one nfet and one pfet of 0.15 um. Inside a gate everything is li1. Each input has a metal1
pad over its poly contact and the output a metal1 pad over its li1 strap, all on the 0.46 um
grid, so that a metal2 stub can reach each of them from the channel above. edgeff holds its six
gates in one cell and joins them on metal2 tracks inside it. Its ports leave through metal1
jogs to pads above those tracks, so that a stub from the channel never crosses them. The gate
cells have no well or substrate contacts of their own.

tap1 ties the n-well and the substrate of a row, and holds a decoupling nfet of 0.42 um by
0.15 um with its gate on VDD. signoff's LVS refuses an analog cell with no device, and the nfet
also gives the row a little decoupling. pd_logic and boostdly place their taps as instances of
their schematics (XT1 to XT10 and XT1, XT2), so the layout and the schematic hold the same
nfets. A row of gates starts and ends with a tap, and the drawer refuses a run of gates longer
than 14 um between two taps unless it is one cell (edgeff is 16.56 um).

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Ports
   * - inv1
     - 1.84
     - A, Y, VDD, VSS
   * - nand2, nor2
     - 2.76
     - A, B, Y, VDD, VSS
   * - nor3
     - 3.68
     - A, B, C, Y, VDD, VSS
   * - edgeff
     - 16.56
     - CK, R, Q, QB, VDD, VSS
   * - tap1
     - 1.84
     - VDD, VSS

The build writes a LEF abstract of each row cell to build/lef/ (every shape of a port's net in
its PIN, the rest as obstructions), and signoff treats them as row cells (``row = true``): its
DRC lays each between two tap1 cells, and its LEF check compares the abstract with the layout.
The gate cells are extracted with c parasitics, because Magic's resistance extraction of a cell
whose wells are tied only by its neighbours changes the circuit.

``python -m terramp.truth`` simulates each gate cell's truth table at tt on the netlist of
``signoff extract`` with a 5 fF load: every input vector in Gray order and back, each held for
20 ns, and for edgeff the sequence of clear, arm, set, hold, clear, a rising clock held clear,
release while the clock is high (Q stays clear) and set again. An output must lie within a
tenth of VDD of its rail at the end of each step. All five cells pass (tests/test_truth.py).
The planted case nand2_pfet_gate (tests/faults/nand2_pfet_gate.patch) gates nand2's second pfet
from input A through a poly bar above the pfets. Its truth table fails at A high and B low,
where neither network drives Y (Y read -0.03 V against 1.8 V in the run of the test), and LVS
fails the cell, both on a patched copy of the generator in the test and as the signoff fault
nand2_pfet_gate.

boostdly has two rows. The lower one holds the two taps and its three gates, its pfet switch
and long-channel pfet in an n-tap ring, its discharge nfet and long-channel nfet in a p-tap ring
and the 25 um MiM. The upper one holds res_boost (four segments of 60 um), turned a quarter so
that its 70 um lies along the row. The MiM is drawn tall (``tall`` in terramp/blocks/draw.py):
it stands from the foot of its row's lower channel, does not set the row's height, and the
resistor's row runs under its plate, where only poly, li1 and metal1 and metal2 wires lie. Its
bottom plate (VSS) is wired in the lower channel and its top plate (D) in the upper one. A via2
under the plate would short it to the wire below, so the drawer refuses a tall MiM over any
item that holds metal3 or via2, and tests/test_gates.py checks that no via2 lies under a plate
of boostdly or pd_logic but the plate's own contact. The ports leave at the top edge on metal2
columns right of the rows, so that pd_logic can reach them. pd_logic stacks the two boost
delays and three rows: the blanking delay's long-channel pfet and nfet in their rings with
res_biasgen, turned, and the 15 um MiM, drawn tall over the next row; the detector with both
flip-flops; and COMPRST's long-channel pfet and nfet in their rings with the reset delay and
the outputs. Its columns stand beside their pins (``beside``), and they keep clear of edgeff,
whose metal2 tracks a column across the row would short. In a first run with columns beside
their pins, such a column joined DNQ to RST and LVS failed on pd_logic.

In a first arrangement boostdly had two rows, its delay node D reached a column right of the
128 um resistor, and D ran beside the long inverter's output DB for 107 um: D held 70 fF of
wiring, 12 fF of it to DB, and tb read 1.378 us at tt against 1.150 us on the schematic. The
same extracted netlist without its wiring capacitances gave 1.148 us (a single run at tt), so
the wiring alone made the difference. In one row beside that resistor D held 35 fF. In the
present arrangement D reaches a column right of the 75 um rows and holds 39 fF, of which 0.8 fF
is to DB, 8.4 fF to the resistor's other end P and 5.6 fF to BOOSTB in the next column (the
extracted pd_logic of the tt run below).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2) against the plan's cell table
     - Ports
   * - boostdly
     - 75.6 x 28.7
     - 2,167 (two in pd_logic)
     - Q, OVERRIDE, BOOST, BOOSTB, VDD, VSS on metal2 at the top edge
   * - pd_logic
     - 79.8 x 110.3
     - 8,797 against 6,000, a listed miss
     - VDD, VSS, REFCLK, B, OVERRIDE, FB, UPON, UPOFF, DNON, DNOFF, DISCH, CONVRST, COMPRST,
       UPQ, DNQ, BUPON, BUPOFF, BDNON, BDNOFF, metal1 labels on their tracks

.. figure:: layout_pd_logic.png

   pd_logic, drawn by ``make plots``: the two boost delays below, then the blanking delay's
   rings, res_biasgen and MiM, the detector, and the outputs with COMPRST's rings.

.. figure:: layout_boostdly.png

   boostdly, drawn by ``make plots``.

.. figure:: layout_gaterow.png

   The first 24 um of pd_logic's row of gates with its channel (a tap, five gates, a tap and
   the start of the UP flip-flop), drawn by ``make plots``.

pd_logic is about one and a half times its entry. The two boost delays, each with its 25 um
MiM and a resistor of 70 um, take about two thirds of its height. The areas below are
signoff's area figures (``signoff run signoff/pwll.toml --only drc,lvs,pex``, 2026-12-23) for
the arrangements that were built, and the drawer's bounding boxes (``Block.layout().bbox()``,
2026-12-23) for those that were only drawn.

.. list-table::
   :header-rows: 1

   * - Arrangement
     - boostdly (um2)
     - pd_logic (um2)
   * - One row of about 200 um in each cell, res_boost in two segments of 120 um, the MiMs in
       rows of their own
     - 7,926
     - 24,612
   * - res_boost in four segments of 60 um with the MiM over it in its row, pd_logic's gates in
       two rows (LVS failed on pd_logic, see above)
     - 3,037
     - 11,512
   * - The MiM tall over the resistor's row, pd_logic in five rows of about 80 um
     - 2,167
     - 8,797
   * - The same with six segments of 40 um (drawn only)
     - 2,111
     - 9,048
   * - The same with eight segments of 30 um (drawn only)
     - 2,227
     - 9,312

More segments make boostdly no smaller once the MiM stands over the resistor, because the MiM
and the resistor's row then set its height, and they add kit bodies to every closed-loop run,
so res_boost keeps four. Each boost delay leaves about 10 um of its height empty beside its
MiM, which pd_logic cannot fill across the subcell's box. A lever not tried is to draw the
boost delays' parts in pd_logic's own rows, with their MiMs tall over its gates.
tests/test_area.py lists the cell as a strict xfail.

Every flip-flop net that the startup bench presets carries a label in pd_logic and reaches
metal2: PHI, PHIB, UFQB and DFQB on their tracks, UPQ and DNQ as ports, and the UP flip-flop's
ARM and ARMB as XFU.ARM and XFU.ARMB on edgeff's inner tracks (and the same for XFD). signoff's
extraction names these two xfu_arm and xfu_armb, where the schematic has xfu.arm, so the
closed-loop benches must use those names once they run on the extracted block (design review
F3). tests/test_gates.py finds every one of them in the extraction.

pd_logic's rows after extraction of the present arrangement, from ``signoff sim
signoff/pwll.toml pd --corner CORNER`` with c parasitics (2026-12-23), against the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - pd_width, worst (us)
     - pd_blanking (ns)
     - pd_tb (us)
     - pd_boost, worst (us)
   * - tt, schematic
     - +0.0012
     - 353.0
     - 1.150
     - -0.0005
   * - tt
     - +0.0029
     - 397.3
     - 1.224
     - +0.0020
   * - ss_cold
     - +0.0048
     - 458.1
     - 1.341
     - +0.0037
   * - ff_hot
     - +0.0103
     - 382.2
     - 1.280
     - +0.0140
   * - sf_hot
     - +0.0038
     - 379.1
     - 1.191
     - +0.0023
   * - fs_cold
     - +0.0024
     - 414.0
     - 1.275
     - -0.0015

In the one-row arrangement the same runs gave tb of 1.220 us to 1.406 us and a blanking of
409.0 ns to 518.6 ns over the five corners, so both delays are shorter in the present one, tb
by up to 5% and the blanking by up to 12%.

Every row is met at the five CI corners. In the one-row arrangement every row was also met at
the nine crossings (``signoff sim signoff/crossings/pwll_cross.toml pd``, 2026-12-23), where tb
lay between 0.983 us (ff, 125 C, res and cap low) and 1.764 us (ss, -40 C, res and cap high)
and the blanking between 339 ns and 646 ns. The crossings have not been run on the present
arrangement. In the first two-row arrangement of boostdly (see above) tb read 2.000 us at ss,
-40 C with res and cap high, past the row's 2 us. The two RC delays (the blanking and tb) are
longer than on the schematic, by the wiring capacitance on their nodes and on the long-channel
inverters' outputs. The startup and lock benches hold the block on its schematic until the top cell is
drawn, so they still see the schematic's tb. On silicon the longer tb helps the corner where
ngspice's missing temperature coefficient would put it under 0.75 us (see "Acquisition boost").

Run time of the pd bench at tt, in seconds of ``signoff sim`` on a shared machine: 172 on the
schematic, 189 with c parasitics, and more than 1,800 with rc, where signoff stopped the run at
its 30-minute time-out at all five CI corners (2026-12-23). The rc netlist holds 5,367 lines
against 785 for c. The rc decks that signoff wrote were then run by ngspice alone, without a
time-out, one core each on a shared machine: 22 to 79 minutes a corner. Against them the c runs
of the one-row arrangement agreed within a tenth of every limit at the five CI corners: the
largest differences were 0.0066 us in the UP and DN widths and 0.0060 us in the boost widths (a
tenth of their limit is 0.01 us), 0.48 ns in the blanking (15 ns) and 0.0020 us in tb
(0.075 us). This comparison has not been repeated on the present arrangement. pd_logic and
boostdly are extracted with c.

Floorplan of the top cell
-------------------------

The top cell is floorplanned on paper before it is drawn. terramp/floorplan.py reads the box of
every cell and the place of each of its ports from the cell's GDS (the first label of the port's
name), takes the nets between the cells from build/spice/pwll.spice, and places the cells in two
rows with a 5 um channel between neighbours and a 3 um ring at the boundary for the pins and the
outer straps. ``make plots`` writes the tables below to doc/floorplan.rst and a sketch to
doc/floorplan.png, which places each cell's own GDS at its place and outlines every box.

* The lower row holds pwm_core, turned so that its mirror row is on top, and pd_logic.
* The upper row holds the comparator, mim_cramp and mim_cp. mim_cramp stands over the mirror
  row, as drawn or turned a quarter, whichever gives the smaller plan, and the comparator stands
  left of the array beside the internal ramp node (T1) and the VREF pin.
* mim_cp covers the pump and the bias generator and stands above pd_logic, so that the eight
  pump controls run only between pd_logic and the pump, away from the array.
* The reset switches (each a single nfet in a ptap ring, the box of ring_ptap_small) and the
  trim stand in the strip under the comparator and under mim_cp, at the array's lower corners.
* The ramp wires are routed at the length of the longer one, so that both ramp nodes carry the
  same metal4. Of the two turns of pwm_core that put its mirror row on top, the floorplan keeps
  the smaller plan, and of two as large the one with the shorter ramp wires.

The pins sit on the edge nearest the centre of the ports they reach. The wire length of a net is
half the perimeter of the box round its ports and pin.

.. include:: floorplan.rst

With the cells as drawn the floorplan takes 340.5 um x 223.4 um, 76,070 um2 (``make plots``,
2026-12-23, on the build of the tree that merged the stacked Cramp, the redrawn pd_logic and
the columns beside their pins), against 114,387 um2 for the cells as first drawn (the build of
the fresh-clone CI of 3d96e85). That is over the 60,000 um2 limit and the 54,000 um2 that the
plan's area table aims at, although the cells' own boxes add up to 49,128 um2: the stacked
Cramp array is 148.1 um wide and 54.5 um high, and as drawn or turned it leaves one row much
wider or much taller than the other. The lever table gives the plan with each change alone.
With mim_cramp square at its own area the plan takes 63,607 um2, and with that and pwm_core and
pd_logic at their entries 57,630 um2, still over 54,000 um2. The next levers are therefore a
Cramp array closer to square and pd_logic at its entry, with the boost delays' parts drawn in
pd_logic's own rows. With each group in whole columns about the centre and an even number of
columns a group, 30 units a group fit only in 5 rows (as drawn) or in 15. 20 units a group of a
larger unit would fit in 10 rows of 4 active columns, about 1.6 times as high as wide by the
generator's pitches (not drawn), and a checkerboard of stacked units would need a metal4 plate
and track for each unit.
tests/test_area.py holds the floorplan to 54,000 um2 as a listed miss.

Parts not built yet
-------------------

The layouts of the top cell, the LEF, the drift and model benches,
the Verilog-A model and the DN companion of pump_switch_open on the layout are not built yet
(the companion stands on the schematic as tests/test_startup_dn_open.py). These rules must hold
there:

* Vcont sees at most 10 pA at ff, 125 C and 1.98 V in both modes, with every device on it,
  the top-level wiring included (R5).
* The layout must keep the two ramps' wiring equal, or the trim must take up the difference,
  because the trim is balanced for the primitives' own extracted wiring only.
* The flip-flop nets that the startup bench presets (UPQ, DNQ and, inside pd_logic, PHI, PHIB,
  UFQB, DFQB and the UP flip-flop's ARM) must carry labels in the top cell, so that the preset
  reaches them in the extracted netlist (design review T4). pd_logic labels them already.
* pump_switch_open must also fail the start from below by the no-progress rule, which the boost
  would otherwise let rest just outside tb (A1).
* The RAMP trim must be sized again from the extracted comparator's input charge (53.3 fC at tt
  against the 39.6 fC it is sized for), and the comparator's loads go under Cp with the pump and
  the bias generator.
