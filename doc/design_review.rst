Design review
=============

Before any design work, three reviewers who had no part in the plan read it
against the requirements. One looked at ordinary operation, one at limits,
errors and mode changes, and one at the budgets, and each reported only faults
it could show with a failing case. Their findings are R1 to R10 in *Design
review of the architecture*, and P1 to P3 in the same document are faults found
while the plan was written. The plan was changed as each entry says. The table
below keeps one row for each finding, with the test or run that covers it in the
project as it stands in the release 0.1 work.

Findings
--------

Where the last column says "not built yet", the test comes with the part named
there, and you should enter its result in that row when the part lands. Nothing
of the ramp block exists yet, so every run so far is a run of the primitives.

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
     - Not built yet. The PWLL block brings it, and
       ``signoff run signoff/pwll.toml`` must report both faults caught while
       the clean build passes.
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
     - Not built yet. The PWLL block brings the signoff/pwll.toml lock bench,
       where a reversed-pump patch must fail loop_factor and the ramp time at tt
       must agree within 0.05% with the end of a startup run.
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
     - In part. The Rbias instance res_rbias (2.0 Mohm, 14 segments of
       res_xhigh_po at 0.35 um) is in the primitives sweep, and the
       resistor_value row holds it to the generator's value at tt. The PWLL
       block brings the lock and startup benches at ss_cold_rc_high and
       ff_hot_rc_low (``make crossings``), run first on the schematic. Note
       finding N1 below, which changes how the Vcont range shows in simulation.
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
       8,055 um2. Both cases are strict expected failures and listed misses.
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
     - Not built yet. The PWLL block brings the leakage row and the lock bench
       at ff_hot.
   * - R6, the mirror mismatch term was about half its true value
     - pfet_01v8_lvt has a mismatch coefficient of 10.89 mV um, and at 0.2 uA
       the mirror sits near weak inversion. A 200-pair Monte Carlo of two
       400 um2 devices gave 1.31%, so the peak sigma would be about 1.35%, and
       a 30-sample estimate would cross 1.5% for about 18% of seed sets.
     - Medium
     - The mirror outputs are about 1,600 um2 each (0.66%), and the area and
       headroom tables were updated.
     - In part. The sweep instance mirror_plvt_pwll has the PWLL size
       (pfet_01v8_lvt, ten fingers of W = 20 um and L = 8 um per output,
       1:1:1), and the mirror_ratio row (benches/mirror.sp) holds its
       systematic ratio. The pair Monte Carlo at that size and
       ``signoff sim signoff/pwll.toml lock --samples 300`` have not run yet and
       come with the PWLL block.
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
     - Not built yet. The PWLL block brings the ota bench at every corner, and
       at tt a phase margin that must be consistent with the overshoot of the
       full extracted block after a small ICONST step.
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
       moves its device centroid by only 1.5 nm.
     - Medium
     - terramp/geometry.py pairs every finger with the finger of its own device
       nearest its point reflection through the common centre of all active
       fingers, with a tolerance of 10 nm (two grid steps). The
       mirror_finger_shift patch moves one finger of mirror_plvt_pwll, the CI
       instance with the most fingers (30), by 15 nm.
     - Built. tests/test_geometry.py passes a finger shifted by 5 nm, fails one
       shifted by 15 nm and compares the pairing with a worked calculation.
       ``signoff run signoff/primitives.toml`` reports mirror_finger_shift
       caught by ``make geometry``, which reads an offset of 14.0 nm.
   * - P1, a single-stage comparator is too slow at the ramp's slope
     - At 0.25 uA a gain stage reaches about 40 MHz, which gives about 600 ns
       of delay at 20 mV/us and a peak error of 1.2%. Three cascaded
       preamplifiers at 0.2 uA each gave 106 ns to 205 ns over tt, ss cold and
       ff hot in a simulation with ideal tails.
     - High, because its peak error breaks the 1% converter_peak row
     - The comparator delay is limited to 150 ns at the real slope. The limit
       is met with about 0.3 uA in each of three stages, a bias boosted near the
       crossing, or a cancellation of the delay.
     - Not built yet. The PWLL block brings the comparator bench, run at every
       corner.
   * - P2, equations 9 and 14 of the thesis omit the period T
     - Both equations are printed without T, so a loop gain taken from them
       has the wrong units and would mis-size the crossover and the pump
       current.
     - Medium, because it mis-sizes the loop but shows at the equations before
       any layout
     - terramp/sizing.py uses the products of equations 4 and 8 and of
       equations 11 and 13.
     - Not built yet. The terramp/sizing.py unit test will check the units and
       the crossover against a worked calculation at one point.
   * - P3, OpenVAF keeps no hidden state
     - A model with ``@(cross)`` and a state variable compiled but stopped
       ngspice's operating point.
     - Medium, because it stops the behavioural model and not the block
     - Every state of the Verilog-A model is an internal node.
     - Not built yet. The Verilog-A model bench brings the model rows.

Found while the primitives were built
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 28 10 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1, ngspice applies no temperature coefficient to the body of
       res_xhigh_po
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
     - For mim_cp Magic's extraction reports 0.96 pF between the top plate and
       the bottom plate beside the 21.82 pF of the units, although only about
       610 um2 of metal4 lies over the bottom plate outside the units. The
       extracted Cramp reads 11.02 pF against 10.30 pF from the model.
     - Medium for the PWLL loop dynamics, none for ratios
     - None in the layout. Both groups of a pair carry the same excess, so
       mim_ratio holds. The PWLL sizing must take Cp and Cramp from the
       extracted figures, not the drawn ones.
     - benches/mim.sp prints cramp_t1_pf, cramp_t2_pf and cp_pf at every
       corner.
