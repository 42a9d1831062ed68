Design review
=============

Before any design work, three reviewers who had no part in the plan read it
against the requirements. One looked at ordinary operation, one at limits,
errors and mode changes, and one at the budgets, and each reported only faults
it could show with a failing case. Their findings are R1 to R10 in *Design
review of the architecture*, and P1 to P3 in the same document are faults found
while the plan was written. A second reading of the plan and the specification,
and one more reviewer who was given only the requirements and the changed plan,
gave S1 to S9, a third review of the top level and the layout gave T1 to T5,
and a fifth review of area, run time and the top cell gave F1 to F5.
The plan was changed as each entry says. The tables below keep one row for each
finding, with the test or run that covers it in the project as it stands with
the ramp block built on its schematics and not yet laid out.

Findings
--------

Where the last column says "not built yet", the test comes with the part named
there, and you should enter its result in that row when the part lands. The
ramp block exists on its schematics, with its top level and the lock bench, and
no block layout exists yet. Unless a row names another, the runs named below are
runs of the primitives, of ``signoff run signoff/pwll.toml`` and of
``make crossings`` on the build of the commit that last changed the row.

.. list-table::
   :header-rows: 1
   :widths: 14 28 10 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1, the pump_switch_open fault cannot fail ramp_time
     - With the UP switch open, a lock preset that leaves FB late stays at the
       search residual of about 0.1%, and one that leaves FB early is pulled in
       by DN, so ramp_time passes, the fault goes uncaught and CI fails. An open
       DN switch passes every bench, because the start from 0 V needs only UP.
     - High
     - The patch removes the source-drain contact of the UP switch and names
       lvs and spec:startup_lock. The startup bench starts from 0 V and from
       1.2 V, prints the worse case and stops once the outcome is known. A
       companion patch of the project opens the DN switch.
     - In part. The startup bench starts from 0 V and from 0.3 V above the lock value
       (the plan's 1.2 V became this after S8) and stops a case early once its outcome is
       known. The DN companion is tests/faults/pump_dn_open.patch on the schematic, an own
       test at tt (tests/test_startup_dn_open.py): the start from above ended by the
       no-progress rule in period 6 (doc/pwll.rst, "Planted cases of the start-up").
       pump_switch_open itself needs the pump's layout, not built yet.
   * - R2, the lock bench measured its own preset
     - The loop time constant is 16 periods at tt and about 25 at the top of
       the Vcont range, so a 20-period window shows only 62% to 73% of a
       closed-loop offset. A 127 ns leakage error reads as about 0.17%, and a
       reversed pump grows a 0.1% residual to only 0.34% and passes.
     - High
     - The lock bench finds the equilibrium where the net change of Vcont over
       one period is zero, with the pump, its mismatch and leakage included,
       and checks that it is stable. It prints loop_factor, which a row of the
       project holds between 0 and 0.98.
     - Built on the schematic. benches/lock.sp finds the equilibrium with a
       secant search and prints loop_factor, 0.930 to 0.952 at the CI corners
       and 0.889 to 0.967 over the crossings. tests/faults/pump_swapped.patch
       swaps UP and DN, in the main and the boost branches, and is caught by
       loop_factor (1.070 to 1.078 at four corners, signoff sim on a patched
       copy of 9ef6636; with the main branches alone the boost held a stable
       point 3.4% short and loop_factor passed), and ``make full`` compares
       loop_factor with a 20-period settling run (doc/pwll.rst). The
       comparison with the end of a startup run waits for the startup bench
       (T3).
   * - R3, the Vcont range left out the resistor and MiM corners
     - At ss, -40 C and 1.62 V with res and cap high, Vcont was 0.78 V. That
       left the follower 0.10 V of drain-source voltage and asked 1.50 V to
       1.58 V of the OTA output. A pump current from a resistor-defined bias
       fell to 0.57 of typical, and lock took 19.2 ms to 29.8 ms against the
       20 ms row.
     - High
     - Nominal Vcont is 0.4 V (Rbias about 2.0 Mohm) and the range is 0.24 V
       to 0.62 V, with headroom checked at both ends. Ip is a scaled copy of
       the locked Ibias with a start-up floor.
     - In part. terramp/sizing.py gives Rbias (1.914 Mohm for the extracted
       Cramp of 10.45 pF), the Vcont range (0.236 V to 0.616 V on silicon,
       0.297 V to 0.522 V in ngspice) and Ip as a 1:20 copy of Ibias plus a
       2 nA floor, and tests/test_sizing.py holds them to hand calculations
       and res_rbias to the sizing. The pwm bench forces Vcont over the whole
       silicon range, and follow_error (at most 1 mV) is met at every CI corner
       and at every crossing of ``make crossings``, at worst -0.16 mV. The lock
       bench locks at Vcont of 0.524 V at ss_cold_rc_high and 0.291 V at
       ff_hot_rc_low with ramp_time and converter_peak met (2026-12-22,
       doc/pwll.rst). The startup bench is not built yet.
   * - R4, the MiM arrays did not fit their area entries
     - A 10 um unit at the minimum capm spacing has a pitch of 10.84 um, so 98
       Cramp units with their dummy ring take about 16,800 um2 against an entry
       of 12,500 um2. Cp drawn the same way takes as much again, and the block
       reached about 60,800 um2 before packing losses.
     - High
     - Cp is drawn in 30 um units with no dummy ring, and Rbias, the pump and
       the bias generator are placed under it. The area table was redone to
       about 49,000 um2.
     - In part. tests/test_area.py sums the bounding boxes of mim_cramp and
       mim_cp against the area table. They take 17,459 um2 and 11,534 um2,
       2.4% over the table's 28,300 um2, because 50 units per Cramp group (a
       multiple of five) make 100 units where the table assumed 98. The same
       file holds mirror_plvt_pwll to its 6,000 um2 entry, which it misses at
       8,951 um2. Both cases are strict expected failures and listed misses.
       The pwll.area_um2 figure comes with the first floorplan of the PWLL
       block.
   * - R5, a VCONT pin breaks the loop and the pfet leakage figure was wrong
     - A minimum transmission gate parked at VDD leaks 10.5 nA into Vcont at ff
       and 125 C, more than the 6.3 nA that DN removes on average, so the loop
       never locks. A 10 Mohm probe draws 50 nA. The plan's 0.15 pA for an off
       pfet was taken at the wrong bias.
     - High
     - There is no VCONT pin. Constant-current mode feeds the mirror from an
       ICONST input, and benches reach Vcont as an inner net. Every off device
       on Vcont has L of at least 0.5 um or about 0 V across it, and a row of
       the project holds the Vcont leakage to 10 pA at ff, 125 C and 1.98 V in
       both modes.
     - In part. The pump steers its idle current into a node that follows
       Vcont, and its switches sit in a p-well tied to that node.
       benches/pump.sp reads -4.1 pA to +1.5 pA into Vcont at ff, 125 C and
       1.98 V in both modes, at 0.24 V and 0.62 V, against the pump_leakage
       row of 10 pA (N11; ``signoff sim signoff/pwll.toml pump``,
       2026-12-22). The lock bench at ff_hot and the leakage of the
       block's wiring come with the block.
   * - R6, the mirror mismatch term was about half its true value
     - pfet_01v8_lvt has a mismatch coefficient of 10.89 mV um, and at 0.2 uA
       the mirror sits near weak inversion. A 200-pair Monte Carlo of two
       400 um2 devices gave 1.31%, so the peak sigma would be about 1.35%, and
       a 30-sample estimate would cross 1.5% for about 18% of seed sets.
     - Medium
     - The mirror outputs are about 1,600 um2 each (0.66%), and the area and
       headroom tables were updated.
     - In part. The sweep instance mirror_plvt_pwll has the PWLL size
       (pfet_01v8_lvt, four fingers of W = 20 um and L = 20 um per output,
       1:1:1, 1,600 um2 each, see N5), and the mirror_ratio row
       (benches/mirror.sp) holds its systematic ratio. The pair Monte Carlo at
       that size and ``signoff sim signoff/pwll.toml lock --samples 300`` have
       not run yet and come with the PWLL block.
   * - R7, a V / Rbias baseline made the drift stretch row follow from the
       binding row
     - With VCONT held at its typical value, the poly resistor's temperature
       coefficient moves the peak by 42.7% of VREF from -40 C to 125 C. Once
       converter_peak holds at every temperature the ratio is below 0.05, and
       the row measures nothing new.
     - Medium
     - In part. Constant-current mode takes an external ICONST, and the drift
       bench feeds it as the thesis's bandgap-derived source would be built on
       a chip (1.2 V across a kit res_xhigh_po resistor, 0.2 uA at tt and
       27 C) and uses it for the ratio. The bench also prints the drift with a
       current that is constant in temperature, which shows the ramp's own
       drift.
     - Not built yet. The PWLL block brings the drift bench, run at every
       process corner in ``make full``.
   * - R8, the OTA loop probe cannot be placed in the flat extracted block
     - The OTA output and the follower gate are one net inside the block.
       ngspice cannot split a net and an ideal source in the schematic fails
       LVS, so the loop_phase_margin row had no bench that could run.
     - Medium
     - The PWM core is a cell of its own, with the OTA output and the follower
       gate as two ports that the top level joins. The ota bench instantiates
       that cell.
     - In part. xschem/pwm_core.sch has OTAOUT and GATE as two ports, and
       benches/ota.sp probes the loop between them (the general feedback
       theorem, a voltage and a current injection). loop_phase_margin is met on
       the schematic at every CI corner, at worst 72.3 deg (sf_hot),
       and tests/test_loop_probe.py holds the probe to a hand calculation of a
       three-pole loop. The check against the overshoot of the full extracted
       block after a small ICONST step comes with the block.
   * - R9, CI did not fit 60 minutes on two cores
     - At one minute for each lock run and five for each startup run, the
       benches alone took about 90 core-minutes, which is the whole budget
       after packing losses. With the builds, DRC, the extractions of the fault
       copies, the primitives and pytest the run came to about 120.
     - Medium
     - The run table was cut to fit the budget, with lock runs of 30 s and
       startup runs that stop once their outcome is known, and CI prints the
       time of every check.
     - In part. CI (.ci/run) prints the time of every signoff check. The whole
       CI run timed on two cores (``taskset -c 0,1 bash .ci/run``), with the
       times in its log, comes with the PWLL block.
   * - R10, shifting one finger moves a device centroid by only 1/n of the
       shift
     - With a tolerance t, a finger moved by t plus one 5 nm grid step moves
       the centroid of an n-finger device by (t + 5 nm) / n, which a centroid
       comparison passes. In mirror_plvt_pwll a 15 nm shift of one finger
       moves its device centroid by only 3.75 nm.
     - Medium
     - terramp/geometry.py pairs every finger with the finger of its own device
       nearest its point reflection through the common centre of all active
       fingers, with a tolerance of 10 nm (two grid steps). The
       mirror_finger_shift patch moves one finger of mirror_plvt_pwll, the CI
       instance with the most fingers (12), by 15 nm.
     - Built. tests/test_geometry.py passes a finger shifted by 5 nm, fails one
       shifted by 15 nm and compares the pairing with a worked calculation.
       ``signoff run signoff/primitives.toml`` reports mirror_finger_shift
       caught by ``make geometry``, which reads an offset of 12.5 nm.
   * - P1, a single-stage comparator is too slow at the ramp's slope
     - At 0.25 uA a gain stage reaches about 40 MHz, which gives about 600 ns
       of delay at 20 mV/us and a peak error of 1.2%. Three cascaded
       preamplifiers at 0.2 uA each gave 106 ns to 205 ns over tt, ss cold and
       ff hot in a simulation with ideal tails.
     - High, because its peak error breaks the 1% converter_peak row
     - The comparator delay is limited to 150 ns at the real slope. The limit
       is met with about 0.3 uA in each of three stages, a bias boosted near the
       crossing, or a cancellation of the delay.
     - Built on the schematic. The comparator is three gain stages and a push
       stage at about 0.3 uA each (0.97 uA at tt), with poly loads in the
       first stage. benches/comparator.sp at a 20 mV/us ramp reads 78 ns to
       112 ns over the CI corners, at the bias generator's currents and at
       those currents scaled by the bias resistor's silicon drift, against an
       own limit of 150 ns. tests/test_comparator_step.py holds the ramp delay
       at tt to the delays of 10 mV and 20 mV steps, which it carries over
       to the ramp with a closed-form chain-of-poles formula whose order the
       two steps give.
   * - P2, equations 9 and 14 of the thesis omit the period T
     - Both equations are printed without T, so a loop gain taken from them
       has the wrong units and would mis-size the crossover and the pump
       current.
     - Medium, because it mis-sizes the loop but shows at the equations before
       any layout
     - terramp/sizing.py uses the products of equations 4 and 8 and of
       equations 11 and 13.
     - Built. tests/test_sizing.py checks Ip, Cp, the crossover, the time
       constant and the early stop against hand calculations, and shows that a
       crossover taken without T is off by a factor of 10,000. The pwm_gain row
       compares K with the simulated slope of T2 at tt (+0.15%).
   * - P3, OpenVAF keeps no hidden state
     - A model with ``@(cross)`` and a state variable compiled but stopped
       ngspice's operating point.
     - Medium, because it stops the behavioural model and not the block
     - Every state of the Verilog-A model is an internal node.
     - Not built yet. The Verilog-A model bench brings the model rows.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 14 28 10 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1, the phase detector could hold Vcont at 0 V for ever
     - VDD rises while REFCLK is high, with Vcont at 0 V and the DN flip-flop
       set. The rising edge sets UP and the NAND clears both. At the next
       falling edge the ramp has overflowed, and a forced FB edge sets DN
       again, which the next rising edge only clears. DN is on for every low
       half and UP never is, while every bench in the plan passed.
     - High
     - Both flip-flops are cleared on every falling REFCLK edge, and no FB
       edge is forced on overflow.
     - Built. The startup bench's start from below (DN set, REFCLK high, Vcont 0 V)
       locks at every CI corner in 28 to 36 periods, and its power-up case (VDD and REFCLK
       ramped in 10 us) has UP high for the whole high half of its third period;
       ``make full`` runs the other pairings at tt, and benches/pd.sp holds DN set with
       REFCLK low and UP set with REFCLK high at every corner. tests/faults/pd_forced_fb.patch
       is caught by pd_width and, as pd_forced_fb_startup, by startup_lock: in runs of the
       patched block at the five CI corners the power-up case held UP for 0% and the start
       from below ended at its floor stop in period 10.
   * - S2, the converter peak was right only for a RAMP load near 50 fF
     - RAMP is the bare converter capacitor, so 100 fF of load moves the
       peak by about 1%. A comparator with its wiring of 100 fF gives -0.5%
       and no load +0.5%, which with the other terms crosses 1%, while every
       bench used 50 fF.
     - High
     - A load window of 35 fF to 65 fF in the port table, a ramp_load
       parameter that draws matching trim on the internal ramp, and
       converter_peak judged at both ends of the window (locked).
     - Built on the schematic. ramp_trim is sized from ramp_load and the
       comparator's input charge, and converter_peak at 35 fF and 65 fF lies
       between -0.04% and +0.30% at the CI corners and between -0.08% and
       +0.36% over the crossings. tests/test_lock_bench.py holds the 35 fF less
       65 fF difference at tt to the hand calculation within 0.05% (0.290%
       against 0.286%).
   * - S3, a crossing of the previous ramp could count as an early FB
     - A ramp that crosses VREF less than one comparator delay before the
       falling edge sends FB just after the clear, which sets DN for the whole
       low half and cancels the UP of an overflow.
     - Medium
     - FB passes a gate that is closed from the falling edge for longer than
       the slowest comparator delay.
     - Built on the schematic. The blanking lasts 327 ns to 381 ns over the CI
       corners of ``signoff run signoff/pwll.toml`` and 268 ns to 487 ns over
       the crossings (pd_blanking, at least the comparator's 150 ns). An FB
       50 ns after the falling edge and held high for 1 us, past the end of
       the blanking, leaves DN clear (N13), and one 2 us after it sets DN
       (pd_width). On the extracted pd_logic (c parasitics, ``signoff sim
       signoff/pwll.toml pd``, 2026-12-23) the blanking lasts 451 ns to 578 ns at the
       five CI corners and both cases still hold.
   * - S4, ngspice drops the temperature coefficient of res_xhigh_po
     - A resistor simulates within 0.2% from -40 C to 125 C where the model's
       formula gives -22% at 125 C, so Vcont spans 0.30 V to 0.52 V in
       simulation against 0.24 V to 0.62 V on silicon, and the headroom at the
       ends of the range is never exercised.
     - High for the corner benches and the drift row
     - The pwm bench forces Vcont over the silicon range, two crossing corners
       scale REFCLK by the missing drift, and the drift bench applies the
       coefficients itself.
     - In part. tests/test_kit_resistor.py fails if ngspice starts to apply
       the coefficient. terramp/sizing.py gives both ranges and the scaled
       REFCLK (11,814 Hz and 7,951 Hz, within 0.1% of the locked corners). The
       pwm bench at 0.24 V to 0.62 V meets follow_error at every CI corner and
       every crossing. The comparator bench runs a second comparator at the
       bias currents that the resistor's silicon drift gives, and every
       comparator row holds there too (111.9 ns at ss, -40 C against 102.5 ns
       in plain ngspice). The drift bench is not built yet.
   * - S5, the startup bench's early stop failed healthy start-ups
     - The stop used Ip of 10 nA, but at Vcont = 0 V only the start-up floor
       flows, so with a 1 nA floor the bench stopped a start-up that locks in
       8.4 ms.
     - High
     - The stop comes from the floor alone, twice 2 Cp V15 / Ifloor, and
       terramp/sizing.py states the floor.
     - Built. terramp/sizing.py states the 2 nA floor; the startup bench stops a case
       before its first crossing when Vcont rose by less than half of what the floor alone
       gives in ten periods (22.85 mV at tt), and tests/test_startup_bench.py holds the printed
       figure to the hand calculation from the sizing within 0.1%, with cases 0.4 mV either
       side. No healthy start was stopped at any CI corner.
   * - S6, the REFCLK-scaled corners kept the lock in periods, not in
       milliseconds
     - The loop time constant is 40 Rbias Cp in absolute time, so the
       emulation locks in the silicon count of periods but in fewer
       milliseconds, and a silicon lock of 22 ms would print 19 ms.
     - Medium
     - The lock time is the count of periods times 100 us at every corner, and
       converter_peak is not judged at the two scaled corners (both locked).
     - In part. The lock bench at the two REFCLK-scaled crossings meets ramp_time,
       and converter_peak is not judged there (locked). The startup bench prints the lock
       time as periods times 100 us at every corner, and at the two scaled crossings it locked
       in 68 and 60 periods at 11,817 Hz and in 11 and 14 at 7,950 Hz (doc/pwll.rst, "Start-up
       at the crossings", runs of 2026-12-23).
   * - S7, the run-time table undercounted
     - Its total of 93 core-minutes was already above the 90 that two cores
       give, and the fault reruns and long startup runs brought it to about
       120, or 155 with the DN companion as a fault entry.
     - Medium
     - Early stops in both directions, a run that ends once either case
       fails, the DN companion as an own test at tt, and the first CI run with
       the block timed on two cores.
     - In part. Early stops in both directions (a floor stop and a no-progress stop,
       and a run that ends at the first failed case), the DN companion as an own test at tt,
       and the pd bench's two power-up instances that the startup bench covers removed, and c
       parasitics on the three laid-out cells. The CI service ran 2fde226, with the startup
       bench, in 2,753 s (doc/pwll.rst, "Run time").
   * - S8, the start from 1.2 V could not hold its preset while VDD ramps
     - A pfet with gate, source and well on VDD pulls a 20 pF node preset to
       1.2 V down to 0.55 V to 0.90 V within 1 us of a 10 us VDD ramp, so at
       the scaled res-high corner the start is below lock and never tests DN.
     - Medium
     - The start from above runs with VDD already at its value and Vcont
       0.3 V above the corner's lock value from terramp/sizing.py.
     - Built. The start from above runs with VDD up, its state set through the
       operating point, and prints Vcont at its first FB: 0.697 V to 0.700 V at the CI corners
       for a lock value of 0.4 V plus 0.3 V, and within 0.5 mV of its lock value plus 0.3 V at
       the nine crossings; the startup_start row holds it within 20 mV. The open DN switch
       fails it at tt.
   * - S9, the pwm bench's 0.24 V point overflowed at the res-high corners
     - At ss, -40 C with res and cap high, T2 at 0.24 V is about 110 us,
       longer than the period, so overflow logic would reset the ramp first.
     - Low
     - The pwm bench is open loop with no overflow logic, and each ramp has
       165 us, more than 1.2 times the longest T2 of any corner.
     - Built. benches/pwm.sp at ss_cold_rc_high in ``make crossings`` reads
       T2 = 107 us at 0.24 V, and every point of every crossing crossed VREF.

Third review, the top level and the layout
------------------------------------------

One reviewer, given the requirements and the plan with its new layout section, worked cases
through the lock and startup benches and the run-time table, using the sub-blocks' schematics
as built. Its findings are T1 to T5.

.. list-table::
   :header-rows: 1
   :widths: 14 28 10 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1, the closed-loop benches cost about seven times what the run table assumed
     - A proxy of the assembled schematic took 10.7 s a period at tt on one thread with the
       detector bench's settings, against 1.5 s in the table, and a 200 ns step halved the cost
       but moved the Vcont change of a period by 15%.
     - High
     - The lock bench finds the equilibrium with at most four one-period runs from the
       sizing's lock Vcont, and its simulator settings come from a step study against a 20 ns
       reference at tt, ss_cold and ff_hot.
     - Built. The step study of doc/pwll.rst (2026-12-22) kept a 2 us step with breakpoints
       every 100 ns about both REFCLK edges and reltol = 1e-4, within 0.1% of the reference at
       the three corners and 6.2 s a period at tt on one thread. The search took two to four
       runs at every CI corner and sample. CI is timed on two cores in the closing note of the
       commit.
   * - T2, the trim check could not see the comparator's gate charge, and its size lived in
       two places
     - The comparator's input takes 39 fC to 40 fC from 0 V to 1.0 V inside the transistor
       model, so a trim that balanced the extracted capacitances left the internal ramp about
       40 fF heavy (+0.38% of the peak), and a trim fixed in the schematic failed LVS for any
       other load.
     - Medium
     - ramp_trim is a generated cell that writes its layout and subcircuit from ramp_load,
       sized by the charge each ramp node takes to VREF, the comparator's 39.6 fC from
       benches/ramp_charge.sp among it.
     - Built. converter_peak at 35 fF and 65 fF at every CI corner (+0.25% to +0.30% and
       -0.04% to +0.02%), the 35 fF less 65 fF difference at tt against the hand calculation
       within 0.05% and a 65 fF build that adds 15 fF and keeps its ports
       (tests/test_lock_bench.py and tests/test_ramp_trim.py), and the comparator_input_charge
       row at every corner. On the extracted comparator (2026-12-23) the input takes 52.6 fC to
       54.4 fC at the CI corners, past the row's 44.6 fC: the pair's gate buses hold 10.1 fF of
       INP and the cell's INP wiring 2.2 fF more (tests/test_blocks.py holds that wiring within
       a tenth of the hand calculation). The row stays open, and the trim must be sized again
       from the extracted comparator when the top cell uses it.
   * - T3, the startup-against-lock comparison could not agree within 0.05%
     - A startup case stops ten periods after it enters the 1% band, about 0.48% from the
       equilibrium at a contraction of 0.929.
     - Medium
     - The last ten ramp times are fitted to Tinf + A q^n with q from the lock bench, in a run
       with the lock bench's settings, in ``make full``.
     - Built. ``python -m terramp tinf-check`` fits the last ten ramp times of the
       start from below to Tinf + A q^n, with q the lock bench's loop_factor, and fails
       outside 0.05%; tests/test_tinf.py holds it on synthetic sequences, a copy offset by 0.1%
       and offsets 0.049% and 0.051% either way among them. At tt (runs of 2026-12-23) Tinf lay
       +0.0424% off against the lock bench's +0.0623%, -0.0199% apart (doc/pwll.rst, "Start-up
       in make full"). The startup bench's step is 500 ns, not the lock bench's 2 us, and its
       last ten periods lie inside the breakpoint windows that both share.
   * - T4, a DN preset did not survive the VDD ramp of the start from below
     - pd_logic at ss, -40 C with VDD and REFCLK ramped in 10 us lost a DN preset within
       0.1 us and powered up with UP set, so the planted case for S1 could not fail.
     - Medium
     - Both start cases run with VDD up and the state set through the operating point, on
       flip-flop nets that carry labels at the top level, and a third case ramps VDD.
     - Built. Both start cases run with VDD up and their state set through the
       operating point (.ic without uic), and the power-up case ramps VDD and REFCLK and must
       show UP for 90% of the high half and the bias started. On the extracted pd_logic
       the two power-up instances of the pd benches (DN set with REFCLK low, UP set with
       REFCLK high) give the full UP and DN widths at the five CI corners (pd_width,
       2026-12-23, and pd_edge_width, which holds them since the split of the pd bench).
       pd_logic labels PHI, PHIB, UFQB and DFQB on its tracks and the UP flip-flop's ARM
       and ARMB as XFU.ARM and XFU.ARMB on the flip-flop's metal2 tracks, and
       tests/test_gates.py finds them in signoff's extraction (as xfu_arm and xfu_armb).
       The labels in the top cell come with it.
   * - T5, the comparator and PWM core area entries were below their own primitives
     - Two res_cmpload and diffpair_n_comp took 1,581 um2 against 1,500 um2, and Rbias sat in
       pwm_core in the schematic but under Cp in the floorplan.
     - Low
     - The area table was rebuilt from the primitives as built, with Rbias in pwm_core.
     - tests/test_area.py holds the comparator's primitives (1,580 um2) to 2,500 um2, the PWM
       core's (9,808 um2) to 11,000 um2 and the trim (22 um2) to 100 um2. With the cells drawn,
       it holds the bias generator and the pump, stacked, to Cp's footprint (both fit), and lists
       pwm_core as drawn (20,589 um2) over its 11,000 um2 entry as a strict xfail with a misses
       row. The area row of the block waits for the top cell.

Fourth review, fast acquisition
-------------------------------

A reviewer worked the plan's acquisition boost through the startup bench's stop rules, the
pump's devices and the Verilog-A model. Its findings are A1 to A4. The boost is built in
pd_logic and the pump on the schematic (doc/pwll.rst, "Acquisition boost"); the startup bench
and the model that test the rest are later parts.

.. list-table::
   :header-rows: 1
   :widths: 14 28 10 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1, with the boost, an open UP switch no longer stopped early and ran 200 periods a corner
     - With the main UP switch open, the boost still raised Vcont and the loop rested with UP
       just longer than tb, outside the 1% band at tb of 1 us and 2 us but inside it at 0.6 us
       and 7,950 Hz, so the fault escaped and every corner ran to the 200-period cap.
     - High
     - tb at least 1.2% of the longest half period (0.75 us) at every corner and crossing; a
       no-progress stop in the startup bench.
     - In part. tb: the pd bench's pd_tb row, 1.114 us to 1.222 us at the CI corners
       and 0.897 us to 1.519 us at the crossings. The no-progress stop is in the startup
       bench, with a unit test on a healthy contraction of 0.96 a period (not stopped) and a
       rest at 2% (stopped) in tests/test_startup_bench.py, which also runs the rule's second
       half (Vcont's distance from the lock value) either side of 10%. The open DN switch on the
       schematic (tests/test_startup_dn_open.py) ends by the rule in period 33 at tt, resting
       2.4% off. pump_switch_open is a fault on the pump's layout that pump_mismatch catches
       (-202% to -207% at the CI corners); the start from below with it needs the top cell.
   * - A2, the VDUM follower could not carry the idle current of a boost
     - While one sense is boosted, 4 Ip idles into VDUM (or out of it), against a follower tail
       of about 1 Ip (the user guide said 26 nA; the kit model gives about 12 nA), so VDUM left
       Vcont by 0.34 V to 0.58 V and the DN boost was lost.
     - High
     - A follower tail of twelve unit copies with an input pair of W = 16 um and L = 4 um (the
       plan's six copies with the old W = 1 um, L = 1 um pair left VDUM 136 mV off Vcont at tt;
       a short pair let the idle offset reach 15 mV, which made the off switches leak 13 pA at
       ff, 125 C; a pair of W = 4 um left VDUM 183 mV off at sf, -40 C, 1.62 V and 0.92 V).
     - The pump bench's boosted pulses at 0.24 V, 0.62 V and 0.92 V, with own rows pump_boost
       (4 Ip within 10% in each sense) and pump_vdum (under 100 mV) at every CI corner and
       crossing, and pump_leakage with the boost idle: 4 Ip within -2.9% to +2.4% and VDUM within
       54 mV at the CI corners, within 57 mV at the crossings, leakage -7.6 pA to +3.9 pA at ff,
       125 C (doc/pwll.rst, "Acquisition boost"); tests/test_pump_bench.py on a
       stand-in pump; the boosted-charge test of tests/test_boost.py. pd_forced_fb's 10-period
       stop belongs to the startup bench.
   * - A3, the Verilog-A model had no boost
     - A model without it would lock in about 76 periods at tt against about 30 for the boosted
       block.
     - Medium
     - The model carries a tb timer, with tb from the transistor level at tt (1.15 us from the pd bench).
     - The model bench, a later part; the pd bench prints tb at every corner.
   * - A4, the preset UP of the start from above became a long boosted pulse
     - With the state set through the operating point, BOOST_UP is high from t = 0 until the
       first FB, which adds about 0.1 V.
     - Low
     - The startup case prints Vcont at the first FB and lowers its preset by the boosted rise.
     - Built. The start from above measures the lift of its preset in a first run
       (0.095 V to 0.112 V at the CI corners) and starts that much lower; it printed 0.697 V
       to 0.700 V at its first FB. Its first rising edge then sets UP for a whole high half,
       which the plan did not foresee (doc/pwll.rst, "Start-up at the CI corners").
   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1, ngspice applies no temperature coefficient to the body of
       res_xhigh_po (the same fault as S4)
     - The kit's body resistor depends on its own voltage, and ngspice 45
       then ignores the tc1 of its model (-2.47e-3/K at 2,000 ohm/sq). A
       2 x 50 um resistor at 0.35 um simulates within 0.2% of its 25 C value
       at -40 C and at 125 C, where the formula moves it by about -22%. The
       Vcont range of R3 and the constant-current baseline of R7 assume that
       drift, so in simulation Vcont spans a narrower range and the baseline
       drifts less than on silicon.
     - High for the drift row and the corner benches of the PWLL block
     - None in the kit. The resistor generator computes its typical value at
       the model's 25 C, which the simulation returns at every temperature.
       The PWLL block must bound Vcont by the formula as well as by
       simulation, and the drift bench must say which one it shows.
     - tests/test_kit_resistor.py simulates the resistor at -40 C, 25 C and
       125 C and fails if ngspice starts to apply the coefficient.
   * - N2, the small pnp misses (kT/q) ln 8
     - The kit model of pnp_05v5_W0p68L0p68 has an ideality factor of 1.028
       and 219 ohm of emitter resistance. The 1:8 array of that size reads
       +2.9 mV against (kT/q) ln 8 at tt and +3.9 mV at ss and 125 C, and no
       bias current brings it inside 1.5 mV at 125 C.
     - Medium for the later bandgap
     - The bandgap must use the W3p40L3p40 array, which meets the row at
       +0.45 mV to +0.96 mV. The pnp_delta_vbe row stays open for the small
       array.
     - benches/pnp.sp in ``signoff run signoff/primitives.toml``, and the
       three recorded attempts in doc/primitives.rst.
   * - N3, extracted MiM arrays read high
     - Magic's extraction couples the metal4 pad over each unit to the metal3
       bottom plate, although the top plate lies between them. With pads over
       nearly the whole unit, each Cramp group read 11.02 pF against 10.30 pF
       from the model and Cp 22.78 pF against 21.82 pF, so a schematic-level
       T2 was 6.5% away from one judged on the extraction.
     - Medium for the PWLL sizing and the pwm_formula row, none for ratios
     - Each unit is contacted by one minimum mimcc contact under a 0.33 um pad
       and reached by a 0.3 um stub. terramp/sizing.py takes the remaining
       extracted wiring (0.147 pF for each Cramp group, 0.064 pF for Cp).
     - benches/mim.sp reads each Cramp group 1.4% (tt) to 1.65% (ff) above the
       model and Cp 0.3% above it, and mim_ratio stays within 0.15%.
   * - N4, ngspice can settle the PWM core at kilovolts
     - The kit's res_xhigh_po body is a polynomial in its own voltage that
       turns negative at large voltage, and from a plain operating point at
       fs, -40 C ngspice put Rbias at 127 kV with the mirror gate at 2.4 V, a
       state that a transient then kept.
     - High for the benches, none on silicon
     - The pwm bench powers up from 0 V. The ota bench sets a nodeset on every
       node of the loop and stops with an error when Rbias is more than 10 mV
       from Vcont.
     - The ota and pwm benches at every corner of ``signoff run
       signoff/pwll.toml`` and ``make crossings``. The same body gave the
       pump bench a false operating point with Rbias at kilovolts at ss,
       -40 C, res and cap low, once its gmin was set to 1e-15; benches/pump.sp
       keeps the default gmin, which moves the leakage figure by less than
       0.1 pA, and its crossing run then settles at every corner.
   * - N5, the plain lvt mirror copies Ibias with a drain-voltage error
     - With W = 20 um and L = 8 um fingers in weak inversion, the output
       current fell by 5.7% from 0 V to 1.0 V on the ramp at tt, so T2 missed
       equation 7 by more than the 5% of pwm_formula. At ff, 125 C the diode's
       source-gate voltage was only 0.08 V, too little for any cascode.
     - High for pwm_formula and the ramp linearity
     - Fingers of L = 20 um (source-gate voltage 0.19 V at ff, 125 C) with
       low-voltage cascodes whose gate is a 30 nA diode, and mirror_plvt_pwll
       brings its gate out (G).
     - The pwm bench: pwm_formula at tt is +0.09%, and T2 at 0.4 V lies
       within 1.5% at every CI corner.
   * - N6, the OTA input pair went into triode at a low common mode
     - With the pair's n-well on its tail, the pair had 0.03 V to 0.2 V of
       drain-source voltage at Vcont = 0.24 V, and at fs, 125 C and 1.62 V the
       loop gain fell to 35 dB and follow_error reached -3.6 mV.
     - High for follow_error at the low end of the Vcont range
     - The pair's n-well is tied to VDD, and the first-stage load is
       nfet_01v8_lvt.
     - The pwm and ota benches at fs_hot in ``make crossings``: -0.09 mV and
       67.0 dB.
   * - N7, the mirror gate takes tens of microseconds to settle
     - The three 1,600 um2 mirror devices and the cascodes put about 40 pF on
       the mirror gate. Released 30 us after power-up, the first ramp of the
       pwm bench was 5% slow.
     - Low, it only sets bench timing
     - The pwm bench releases the ramps 120 us after power-up, where T2 has
       settled to 0.01%.
     - benches/pwm.sp.
   * - N8, a chain of diode-loaded stages could not meet both the delay and
       the offset
     - With lvt pfet diode loads in the first stage and lvt pairs behind it,
       the offset sigma over 30 samples was 8.9 mV, because the first stage's
       gain was only about 3. Longer loads and larger pairs brought it to 2.2 mV
       but the delay to 200 ns, and no size met both 150 ns and 3 mV.
     - High for the converter peak and its sigma
     - The first stage has poly loads whose drop, a PTAT current over a
       resistor like the bias resistor, is about 0.45 V whatever the resistor
       corner, for a gain of about 12 that does not move with temperature.
     - comparator_offset_sigma at 2.36 mV and comparator_delay at 78 ns to
       112 ns in ``signoff run signoff/pwll.toml``.
   * - N9, the bias generator's start-up let go before the core ran
     - The start-up node was held low by an lvt nfet on the core's nMOS gate.
       At ss, -40 C that gate rose to 0.49 V by leakage during the VDD ramp,
       enough for the lvt device but with picoamperes in the core, so the core
       started by leakage alone in 25 us. A pfet floor output through a long
       stack on the pMOS gate also took about 40 us to settle.
     - Medium, the start_us row missed at the cold corners
     - The start-up node is held low by an nfet of the core's own size and
       threshold, and the floor is a 2 nA sink on the nMOS gate.
     - bias_start at 10.7 us to 14.1 us over the CI corners and 10.9 us to
       14.4 us over the crossings.
   * - N10, the detector's flip-flops could lose a set or set twice
     - In the first edge flip-flop ARM was cleared by Q, and at ss, -40 C the
       cleared ARM pulled the set node down before Q had latched, so a late FB
       never set DN and UP stayed on for the whole high half. At sf, 125 C the
       reset pulse ended while the UP set node was still high, so UP set again.
     - High for lock, since a late FB went unanswered
     - ARM is cleared by the reset alone, the reset also holds the set node
       low, and the reset is self-timed (N14).
     - pd_width at every CI corner of ``signoff run signoff/pwll.toml``.
       Both faults were seen with the default truncation error of ngspice
       (N15), and the runs that showed them were not repeated with the
       tighter setting, so either may have been partly numerical; the fixes
       stay, since each removes a race in the circuit.
   * - N11, the pump's switch junctions leaked out of Vcont
     - With the switches' p-well on VSS, each source on Vcont is a junction
       reverse-biased by Vcont, and at ff, 125 C the pump drew 14 pA out of
       Vcont whatever the mode, above the 10 pA of R5.
     - High for the static phase error at ff, 125 C
     - The switches sit in a p-well tied to VDUM, which follows Vcont. The
       layout must isolate that well with deep n-well.
     - pump_leakage at ff_hot in ``signoff run signoff/pwll.toml``, and at
       every corner of signoff/crossings/pwll_cross.toml, where it read
       -4.7 pA to +4.3 pA (2026-12-22). The pump is laid out with its
       switches in a p-well on VDUM over deep n-well and an n-well ring on VDD
       (terramp/blocks/cells.py), clean in DRC and LVS; on its extracted
       netlist pump_leakage read -7.20 pA at ff_hot (-7.63 pA on the
       schematic) and 9.44 pA at the fs_hot crossing (9.72 pA on the
       schematic), runs of 2026-12-23 with the boost branches in the pump. In an earlier crossing run the follower's plain
       nfet_01v8 mirror went into triode at 0.24 V at fs, 125 C, 1.62 V, the
       follower fell off Vcont and the wells leaked 19.8 pA; the mirror is
       now nfet_01v8_lvt.
   * - N12, the pump's switches moved a fixed charge with every pulse
     - Switches of L = 0.5 um took a fixed charge of about 0.25 fC out of
       Vcont with each pulse, whatever its sense, so a 20 ns UP pulse and a
       20 ns DN pulse left Vcont where about 44 ns more of DN would have: the
       pair figure read -44 ns at tt against the 50 ns row.
     - High for the static phase error
     - The switches sit at about 0 V when off (R5), so they need no long
       channel, and L = 0.15 um cuts the charge.
     - pump_pair at every CI corner of ``signoff run signoff/pwll.toml``
       and over the crossings.
   * - N13, a crossing that outlasted the clear made a new FB edge
     - With FB passed through a NOR gate that CLR closed, a B that rose 50 ns
       after the falling edge and was still high when CLR ended gave the DN
       flip-flop a fresh rising edge at the end of CLR, so DN was set for the
       whole low half. The case came out of the sf, -40 C crossing run of the
       pd bench, where CLR ended before the bench's 300 ns B pulse did; the
       plan's blanking did not cover it.
     - High for lock, since it is the S3 fault by another route
     - FB clocks the DN flip-flop directly, and CLR holds the flip-flop
       reset, so an edge during CLR is lost and a level that outlasts it
       makes no edge. PHI is cleared when DN is set, not by FB itself.
     - benches/pd.sp holds the blanked B high for 1 us, past the end of CLR
       at every corner, and DN must stay clear (pd_width).
   * - N14, the detector's reset ended before the flip-flops had cleared
     - A reset of a fixed four gate delays from the NAND of both Q outputs
       outlasted the flip-flops' clearing by only about 0.2 ns at ss, -40 C
       and 1.62 V.
     - High for lock at the slow corners
     - The reset is asked for while the QB outputs of both flip-flops are
       low, so it lasts until the first has latched clear, and five gate
       delays more, in which the other and both ARM nodes have cleared too.
       The edge flip-flop brings out QB for it.
     - pd_width at every CI corner and over the crossings.
   * - N15, ngspice's default step control misjudged the logic and the pump
     - With the default truncation error (trtol = 7) ngspice stepped over the
       latching of the flip-flops and gave wrong UP and DN widths at several
       corners even with a 1 ns time step, and trapezoidal integration rang
       on the pump's switch edges, moving the 20 ns pair figure by 170 ns
       between steps of 50 ns and 5 ns.
     - High for the benches, none on silicon
     - benches/pd.sp runs gear with trtol = 1, where runs at 20 ns, 50 ns and
       200 ns steps at tt, ss_cold and ff_hot gave widths within 0.02 ns and
       blanking figures within 18 ns of each other (2026-12-22), and
       benches/pump.sp runs gear. Over trtol 7 and 1 and steps of 50 ns and
       2 ns the tt pair figure at 0.24 V still spread from -9.2 ns to -19.0 ns
       (2026-12-22, copy device at 2.8 um), so it is known to about 10 ns.
     - benches/pd.sp and benches/pump.sp, with the settings and the reason in
       their comments.
   * - N16, the pump copied Ibias 28% high
     - With the copy device drawn at W = 4 um for a 1:20 ratio of widths to
       the 80 um of a mirror branch, the pump gave 15.9 nA at 0.4 V and tt
       against the 12.45 nA of the sizing, so the loop crossover sat near
       140 Hz. The kit model gives a 4 um wide pfet_01v8_lvt about 21% more
       current per width than a 20 um finger, and the copy has 1.3 V across
       it where the cascoded mirror has 0.25 V.
     - Low: loop bandwidth, not a row
     - The copy device is 2.8 um wide. A cascode on it was tried and left the
       spread over the corners as it was. The mean of UP and DN at 0.4 V is
       then 1.01 times the sizing at tt and 0.90 to 1.09 times it over the CI
       corners (operating-point sweep of 2026-12-22).
     - tests/test_pump_charge.py holds UP and DN at 0.24 V and 0.62 V at tt
       to the sizing's current within 10%.
   * - N17, the pump bench could start from a false operating point
     - After the copy device was narrowed, gmin stepping at ff, 125 C,
       1.62 V, res and cap high, at 0.24 V, ended with Rbias's top at
       -0.88 V and the pump at 3 uA. A first repair with gmin stepping off
       fixed that point, but then at ss, -40 C, res and cap low, at 0.62 V,
       the transient's operating point had Rbias at 131 kV while the op
       before it was right. With the constant-current op moved
       after the transient its leakage figures equalled those of PWLL mode
       at the four corners run, because the alter was handed the whole VDD waveform
       of the transient.
     - High for the bench, none on silicon
     - Nodesets on the bias, OTA and pump nodes, a reset before the
       transient, and the constant-current op after it with VDD's first
       value. The bench prints the voltage across Rbias in constant-current
       mode.
     - signoff sim of the pump bench at the CI corners and the crossings;
       tests/test_pump_charge.py holds that voltage under 10 mV at tt.
   * - N18, FB was a pulse of less than a nanosecond
     - The comparator is reset through PHI as soon as the DN flip-flop has taken FB, so FB
       lasted 0.83 ns at ss, -40 C, 1.8 V. In closed-loop runs with ngspice's default reltol,
       a period in about fifteen near the lock point cleared PHI but left the DN flip-flop
       unset, so UP stayed on for the rest of the half period and Vcont rose by 4 mV. The same
       points locked normally with reltol = 1e-4, so the race was at least partly numerical.
     - Medium
     - COMPRST follows PHI through a long-channel inverter (L = 4 um): FB 3.55 ns there. The
       schematic's DN flip-flop latches with margin, the laid-out one not when FB follows the
       UP set. The lock bench runs with reltol = 1e-4.
     - The lock bench at every CI corner and over 30 samples, where every search ended, and
       the pd bench, whose rows still hold with the changed pd_logic.
   * - N19, the lock bench could start from a false operating point
     - About one run in twenty of the lock search found an operating point with Rbias's top at
       about 100 kV and the mirror gate above VDD, so the ramps never ran and the search was
       thrown off. Nodesets on every joint of Rbias's serpentine made it rarer but did not
       remove it.
     - High for the bench, none on silicon
     - A run whose Rbias top lies more than 0.1 V from Vcont at its start is repeated from
       10 uV higher, up to three times, and a search that runs out of attempts prints no
       figure.
     - tests/test_lock_bench.py, on a stand-in block whose Rbias top sits at 100 kV; in the
       sign-off run of doc/pwll.rst, two runs at ss_cold and three of 30 samples repeated once.
   * - N20, the comparator tripped early when it was approached in long time steps
     - With a 1 us step up to 1 us before the rising edge, the comparator tripped up to 2 us
       early once the crossing fell outside the fine window, and the Vcont change of a period
       from 0.404 V read -909 uV against -185 uV at ss_cold and -1247 uV against -803 uV at
       ff_hot.
     - High for the bench, none on silicon
     - The lock bench places breakpoints every 100 ns from 4 us before to 2 us after the rising
       edge, which holds every crossing that the search meets.
     - The step study of doc/pwll.rst at tt, ss_cold and ff_hot.
   * - N21, the lock bench's operating point ran away in the kit's resistor model
     - The first timed CI run of the top level lost three of its 30 mismatch samples at tt:
       in each, one Newton step of an operating point put kilovolts on a segment of Rbias or
       of the comparator's loads, where the kit's res_xhigh_po body turns negative, and
       ngspice printed "out of range for ^", which voids the run. A study of the operating
       point alone found it in 10 of 720 points at tt with the bench's hand nodesets.
     - High for the bench, none on silicon
     - Every inner node of the block gets a nodeset from benches/lock_nodesets.inc, fitted by
       ``python -m terramp nodesets`` to 84 operating points in start Vcont, VDD, temperature,
       sheet resistance and the process corner's threshold shifts; the settling run of make full
       takes the same file. A comparator load outside the supply, seen once at sf_hot while the
       fit lacked the process terms, counts as a false operating point and repeats the run.
     - The operating-point study of doc/pwll.rst (0 of 2,016 points over the five CI corners and
       two res and cap corners with the committed nodesets); signoff sim of the lock bench over
       30 samples at tt with no ngspice error; tests/test_nodesets.py.
   * - F1, the plan's first area lever was already built
     - The block drawer packs channel tracks left-edge first but joins every net that reaches
       two channels by a metal2 column right of all rows, so those spans run to the right edge
       and share no track. pwm_core would stay near 20,600 um2.
     - High
     - A column beside the net's own pins, with res_rbias and the Miller MiM out of the
       mirror's row, and pwm_core entered at 15,000 um2 until that layout exists.
     - Built: ``beside`` in terramp/blocks/draw.py joins such a net by a column among its
       own pins, and the Miller MiM has left the mirror's row. pwm_core measures 16,287 um2
       (193.9 um x 84.0 um, the mirror row setting the width) against 19,989 um2 before, still
       over its 15,000 um2 entry, and tests/test_area.py holds it as a listed miss; the pump
       fell from 4,694 um2 to 4,007 um2 and biasgen from 4,261 um2 to 3,952 um2
       (``signoff run signoff/pwll.toml --only drc,lvs,pex,lef`` clean on the merged tree,
       2026-12-23). tests/test_tracks.py holds the track packing: spans one pitch apart share
       a track, spans that overlap by one pitch never do, and a net with no span fails.
   * - F2, a stacked Cramp could not reach 9,500 um2
     - cap_mim_m3_2 has the capacitance per area of cap_mim_m3_1, the upper capacitor's rules
       widen the unit gap, and 25 units a group share no centroid in an even grid.
     - High
     - 20 or 30 units a group of a resized unit, cramp_cut cutting a fifth of them, and Cp
       spread over the comparator's two resistors.
     - Built: ``stacked=True`` of terramp/primitives/mimarray.py, with four stacked sweep
       instances through DRC, LVS and extraction, the centroid check on capm and on capm2
       (``make geometry``), and the planted case cramp_upper_missing, which leaves the upper
       capacitor out of one unit of the internal group and fails the check of that group on
       capm2 (885.9 nm off its centre). mim_cramp holds 30 stacked units of 8.75 um a group
       and measures 148.1 um x 54.5 um, 8,063 um2 (17,459 um2 before); cramp_cut cuts 6 of the
       30 internal units. tests/test_mim_stacked.py compares the stacked unit with the kit's
       values of both layers and with the mim bench. Cp still covers only the pump and the
       bias generator.
   * - F3, under a layout fault the benches would read nets that no longer exist
     - signoff keeps only the nets labelled in the top cell under a layout fault, and the
       closed-loop benches preset and measure nets inside pd_logic and the PWM core.
     - High
     - Every net that a closed-loop bench presets or measures is labelled in the pwll top cell.
     - Prepared in pd_logic: every flip-flop net that the startup bench presets carries a
       label and reaches metal2 (tests/test_gates.py). signoff's extraction names the UP
       flip-flop's inner nets xfu_arm and xfu_armb, not xfu.arm as the schematic does, so the
       benches must name them so once the block is extracted. The top cell is not built yet.
   * - F4, the closed-loop work could not fit in 60 minutes on two cores
     - About 785 closed-loop periods or one-period runs a CI run, about 150 core-minutes at
       12 s a period, against about 100 that two cores leave for them.
     - High
     - CI prints the wall, user and system time of every check (terramp/cputime.py). A profile
       from ngspice's statistics showed the 92 res_xhigh_po bodies of the block taking most of
       the device evaluation, so res_rbias and res_cmpload are drawn in 6 segments and
       res_biasgen in 8 at their values (52 bodies). The lock bench's mismatch samples start
       from the typical lock. KLU was measured and rejected.
     - The profile, the levers against the reference and the fresh-clone CI times of doc/pwll.rst,
       "Run time"; tests/test_cputime.py, tests/test_profile.py, tests/test_lock_bench.py (the
       sample search on a stand-in). Not met: the fresh-clone CI of 3d96e85 took 5,166 s on
       two cores of a loaded machine, 9,465 CPU-seconds, of which the pd bench and its planted
       case pd_forced_fb were 2,449 (N31).
   * - F5, one startup run and the DN companion made a serial chain past the hour
     - The startup bench ran power-up, from below and from above in one run, 53.5 minutes at
       ss_cold on one core of the review machine, and the DN companion ran alone on one core
       before signoff.
     - Medium
     - Each start case is its own run through the bench's case parameter, which the startup
       rows give with `at`; pytest runs beside signoff (make -j2 check), the DN companion first.
     - tests/test_startup_bench.py (each case on a stand-in, the worst of two cases' logs in
       either order); the longest single run in the fresh-clone CI of doc/pwll.rst, "Run time".
   * - N22, the pump_switch_open patch also opened a via of the bias generator
     - The patch left out the drain via of every device named XMSU1, and the bias generator's
       start-up pfet has that name too, so a patched build failed LVS in biasgen as well as in
       the pump (signoff run --only lvs on a patched copy, 2026-12-23).
     - Medium for the planted case
     - The patch now names the pump cell, and the new fault entry pump_switch_open_lvs holds
       it to LVS, where only the pump fails.
     - The same LVS run after the change: 12 of 13 cells pass and the pump fails with its UP
       drain a net of its own; the faults check of the fresh-clone CI.
   * - N23, KLU stopped on the stand-in blocks and slowed some runs of the block
     - With ``.option klu`` ngspice stopped on the stand-ins of the lock and startup benches
       with "doAnalyses: out of memory"; on the real block the start from above at ss_cold took
       one more preset probe and began 2.7 mV from where the default solver began it, and the
       start from below at tt and the pd bench at ff_hot ran several times as long.
     - Low
     - The benches keep ngspice's default solver.
     - The lever runs of doc/pwll.rst, "Run time".
   * - N24, the pump bench voided a run of pump_switch_open at a false operating point
     - In the fresh-clone CI of b1ce561, with Rbias in six segments, the pump bench under
       pump_switch_open met a false solution of res_xhigh_po at tt, 0.92 V (Rbias's top at
       96 kV) and stopped, which voided that run, so signoff counted no row going from pass to
       fail and the planted case went uncaught, although the other four corners read
       pump_mismatch of -130% to -207%.
     - High for the planted case, none on silicon
     - An operating point with Rbias's top more than 0.1 V from Vcont is solved again from
       10 uV higher, up to three times, as in the OTA, lock and startup benches.
     - tests/test_pump_bench.py (a stand-in whose first point is false is solved again, one
       that stays false stops after three); signoff sim of the pump bench on the patched and
       extracted pump at the five CI corners (2026-12-23): the tt run met the false point once,
       solved it again and read -131% to -204%; the fresh-clone CI of c4bb73f.
   * - N25, pd_forced_fb is caught by a measure that finds nothing
     - Under pd_forced_fb the pd bench's measure of tb from UP (tbu) finds no edge at every
       corner, which voids the run, so pd_width fails as "gave no value" rather than by its
       widths, which read up to 97 us off (the faults check of the fresh-clone CI of a5811bf).
     - Low; the planted case is still caught
     - Not mended. The bench should guard tbu (or list it in may_fail) so that the fault is
       caught by pd_width's own values.
     - None yet.
   * - N26, the boost delay's node ran beside its inverter's output for 107 um
     - In boostdly as first drawn (the resistor in a row of its own), the delay node D reached
       a metal2 column right of the 128 um resistor, and its track ran beside DB, the
       long-channel inverter's output, for 107 um. After extraction tb read 1.378 us at tt
       against 1.150 us on the schematic, and 2.000 us at ss, -40 C with res and cap high, past
       pd_tb's 2 us. The extracted netlist without its wiring capacitances gave 1.148 us.
     - Medium
     - boostdly is one row, and a net that reaches only the two channels of one row is joined by
       a column in a gap of that row (terramp/blocks/draw.py, gap_columns). D holds 35 fF and no
       coupling to DB over 1.5 fF.
     - pd_tb on the extracted pd_logic: 1.220 us to 1.406 us at the CI corners, 0.983 us to
       1.764 us at the crossings (runs of 2026-12-23); tests/test_gates.py for the gap columns.
   * - N27, a turned subcell's pads were crossed by its own port's stub
     - The first quarter-turned res_boost sent its metal1 port's stub down across the metal2
       pads of its two ends, which then lie along the row, and shorted both ends to VSS.
     - Low; LVS caught it
     - A turned subcell's metal1 ports leave upwards.
     - LVS of boostdly and pd_logic; tests/test_gates.py reads the turned resistor back from
       the GDS.
   * - N28, signoff's LVS refuses an analog cell with no device
     - A tap cell with only the well and substrate ties failed LVS as "the schematic holds no
       device", so the gate rows could not stand between own taps.
     - Low
     - tap1 holds a decoupling nfet (gate on VDD), and pd_logic and boostdly place their taps
       as schematic instances, so that LVS matches the same nfets on both sides. The nfets add
       14 transistors to every closed-loop run; a tap with a reverse-biased diode instead would
       cost less and is not built.
     - LVS of tap1, boostdly and pd_logic.
   * - N29, the primitives' shorted dummies were simulated in every closed-loop run
     - The generators wrote every dummy into the subcircuits: 14 of the block's 52 res_xhigh_po
       bodies, 10 transistors and 44 MiM units, all on one net, each evaluated at every
       time point.
     - Low
     - The subcircuits leave the dummies out; signoff's LVS drops shorted dummies, so the
       layouts still match (signoff extract of res_rbias, mirror_plvt_pwll, mim_cramp and
       diffpair_n_comp, and the CI run).
     - The lock bench at tt and the start from above at tt gave the same figures before and
       after (loop_factor 0.930006, 31 periods, start 0.1205 mV). The converter_mirror_wide
       patch edited the dummy lines and no longer applied (the faults check of the fresh-clone
       CI of 6187c77 stopped on it); it was made again.
   * - N30, pd_forced_fb no longer applied after the tap instances were added
     - The patch's last hunk had the end of xschem/pd_logic.sch as its context, and the tap
       instances appended there made it fail, which would have voided both pd_forced_fb faults.
     - Medium; found with a dry run of the patch
     - The patch was made again from the current files, and it now also places the three gates
       it adds in pd_logic's last gate row, so that the layout follows the schematic, with
       build = "make blocks".
     - The faults check of the fresh-clone CI.

   * - N31, the pd bench's four instances shared every time point
     - benches/pd.sp ran the main cases, the short pulses with OVERRIDE and the two power-up
       pairings on four instances of pd_logic in one run. Every instance is evaluated at every
       time point and each brings its own edges, so at tt the run took 142.6 s of CPU where the
       main instance alone took 25.6 s, and pd_forced_fb ran the whole deck again at each of the
       five corners.
     - Medium for run time
     - The short pulses, OVERRIDE and the power-up pairings run in benches/pd_edge.sp (rows
       pd_edge_width and pd_edge_boost, the limits of pd_width and pd_boost), 65.6 s at tt,
       and pd_forced_fb, which pd_width catches, runs pd.sp alone.
     - The 34 figures of both decks against the one deck at the five CI corners of doc/pwll.rst,
       "Phase detector and ramp logic" (every figure within a tenth of its row's margin).