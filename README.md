# terramp

terramp is a Python library of SKY130 analog layout primitives and the PVT-compensated ramp generator that is built from them. The ramp generator is a pulse-width-locked loop (PWLL) for a low-power single-slope converter. Its ramp duration is locked to half the REFCLK period and its height is set by VREF, so a second ramp on the same current mirror reaches VREF over process, supply and temperature. Release 0.1 holds the primitives. Of the ramp block, the sizing, the PWM core (the OTA, follower, Rbias and cascoded mirror), the comparator, the bias generator, the phase detector with the ramp logic, the charge pump with its acquisition boost (a second pair of pump branches of three times the pump current, switched once UP or DN has lasted a delay tb of about 1.15 us) and the block's top level are built and signed off on their schematics, and doc/pwll.rst describes them. The lock bench closes the loop and judges the specification's ramp time, converter peak, peak sigma and supply current rows, and the startup bench judges the lock time from power-up, from below and from above. The PWM core, the bias generator, the pump and the comparator are laid out as cells of their own and judged on their extracted netlists, where the comparator misses its delay and input charge rows (doc/pwll.rst, "Layout of the cells"). The layouts of pd_logic and the top level, the drift and model benches, and the Verilog-A model are not built yet.

Every layout is drawn by Python that writes Magic 8.3 Tcl, and every block schematic is drawn in xschem 3.4 (xschem/), which `make` netlists into build/spice. Magic runs in batch, one run folder for each cell, and writes the GDS. Each generator also writes the SPICE subcircuit of its cell from the same parameters, without reading the layout, so LVS compares two independent views. Devices are repeated rather than multiplied (no `m=`). Dummies are drawn but left out of the subcircuits: shorted to the bulk or the bottom plate they carry no current, signoff's LVS drops shorted dummies, and in the closed-loop benches they cost as much to evaluate as working devices (14 res_xhigh_po bodies of 52, 10 transistors and 44 MiM units of the block). Nothing that is built is committed.

## Primitives

| Generator | Module | Devices |
|---|---|---|
| Common-centroid current mirror, 1:N and 1:1:1 | terramp/primitives/mirror.py | nfet_01v8, pfet_01v8 and their _lvt variants |
| Interdigitated differential pair | terramp/primitives/diffpair.py | the same four MOSFETs |
| Serpentine resistor | terramp/primitives/resistor.py | res_xhigh_po at 0.35, 0.69, 1.41, 2.85 and 5.73 um |
| Unit-cell MiM array | terramp/primitives/mimarray.py | cap_mim_m3_1, units of 2 um to 30 um |
| 1:8 pnp array | terramp/primitives/pnp.py | pnp_05v5, W3p40L3p40 or W0p68L0p68 |
| Tap guard ring around one MOSFET | terramp/primitives/guardring.py | nfet_01v8 in a ptap ring, pfet_01v8 in an ntap ring |
| RAMP load trim of the PWLL | terramp/blocks/ramp_trim.py | one cap_mim_m3_1, sized from the RAMP load |

The instances that CI signs off are listed in terramp/sweep.py (the trim among the block cells there), and doc/primitives.rst gives their figures. A generator checks its parameters before Magic starts, and a bad value stops the build with an error that names the parameter.

### Mirror and differential pair

Both are drawn by terramp/layout/array.py. Fingers are placed on a grid so that every finger has a partner of the same device at the point reflection through the centre of the grid. Partners are drawn mirrored, so each device has as many fingers with the source on the left as on the right. Each row ends in a dummy whose gate, source and drain are tied to the guard ring. Sources and drains are strapped on metal1 down to metal2 buses below each row, gates up to buses above it, and metal1 tracks on the left join the rows. Tap strips between rows keep every diffusion within 15 um of a tap, so a finger is at most 20 um wide.

A mirror's input device is diode-connected inside the cell, unless you give `diode=False`. The common gate is then a port of its own (G) and IN is only the input drain, as a cascoded mirror needs. A pair needs an even total count for each device, because two devices cannot share the single centre slot of a grid. One row gives ABBA for two fingers of each device and ABABBABA for four, and an odd count in each row is placed in two rows (ABABAB over BABABA).

| Port | Mirror | Differential pair |
|---|---|---|
| IN | input drain, and the common gate unless `diode=False` | |
| G | common gate, only with `diode=False` | |
| OUT, or OUT1 and OUT2 | output drains (1:N, or 1:1:1) | |
| D1, D2 | | drains |
| G1, G2 | | gates |
| S | common source | common source |
| B | bulk, guard ring and dummies | bulk, guard ring and dummies |

Every port but B is labelled on metal2 outside the ring, and B on the ring's metal1.

### Resistor

The resistor is a serpentine of equal res_xhigh_po segments joined in series on metal1, alternately at the top and the bottom, with a dummy segment at each side tied to a ptap ring. Both terminals sit on the bottom edge and leave the ring on metal2, so a serpentine has an even number of segments, or a single one. You give either the model length of each segment (l_um) or the value (value_ohm), from which the length is solved on the 5 nm grid. The generator computes the value from the kit model's formula (sheet resistance, effective length and width, head resistance) at the model's reference temperature of 25 C and prints it when it builds.

| Port | Description |
|---|---|
| R0, R1 | Terminals, on metal2 |
| B | Substrate and ring, on metal1 |

Note that ngspice 45 applies no temperature coefficient to the body of the kit's res_xhigh_po, because that body resistor depends on its voltage. A simulated resistor therefore keeps its 25 C value at every temperature, where the model's tc1 of -2.47e-3/K moves it by about -22% at 125 C (tests/test_kit_resistor.py). After extraction Magic adds the contact resistance of each head (about 27 ohm for each terminal), which the kit's head term already holds.

### MiM array

Equal cap_mim_m3_1 units sit on one metal3 bottom plate at the minimum capm spacing of 0.84 um. The groups (T1, and T2) take the given ratio of units about a common centre, and an optional ring of dummy units has its top plates tied to the bottom plate. A 1:1 pair, such as the two Cramp, is placed as a checkerboard and wired on metal4 tracks in the column gaps, which alternate between the groups and have one spare track so that both groups carry the same wiring. Any other ratio is placed in whole columns, with metal4 shields tied to the bottom plate in every column gap, so that each unit sees the same neighbours and no wire of one group runs beside a unit of the other. Each group's wiring then grows with its unit count. A single group, such as Cp, has its units strapped along each row on metal4, with the rows joined along the first column, and has no dummy ring.

Magic's extraction couples any metal4 over a unit to the bottom plate, although the top plate lies between them. Each unit is therefore contacted through one mimcc contact of the minimum 0.32 um (a single via3 cut) under a 0.33 um metal4 pad, and reached by a 0.3 um metal4 stub. In the checkerboard the contact sits against the side of the unit that faces its track, and elsewhere at the centre of the unit. In the sign-off run of doc/primitives.rst each Cramp group of mim_cramp reads 1.4% above the kit model at tt and 1.6% above it at ff, nearly all of it in the group's tracks and bus, and Cp reads 0.3% above the model.

| Port | Description |
|---|---|
| T1, T2 | Top plates, on metal4 (T1 above the array, T2 below it) |
| VSS (the name is a parameter) | Bottom plate and dummies, on metal3 |

### pnp array

Nine pnp_05v5 devices sit in a 3 x 3 array, the centre device against the eight around it. Each device has its own base well with an n-tap ring, the bases are bridged on metal1 across a shared p-tap collector grid, the eight outer emitters are joined by a metal2 loop through their centres, and the centre emitter leaves on metal3.

| Port | Description |
|---|---|
| E1 | Centre emitter, on metal3 |
| E8 | The eight outer emitters, on metal2 |
| B | Bases, on metal1 |
| C | Collector grid, on metal1 |

### Guard ring

A closed ring of tap, contacted on li and metal1, is drawn around a box of the given width and height, and one finger is placed at the centre of the box. A ptap ring holds an nfet_01v8 in the substrate. An ntap ring holds a pfet_01v8, and its n-well covers the ring and the box. The ring is the bulk of the finger. You give the finger's w_um and l_um (1 um and 0.5 um by default). Diffusion is kept 0.27 um, and poly and metal1 0.2 um, from the ring's inner edge, and a box that cannot hold the finger stops the build with an error. The shorter side of the box may be at most 30 um, so that the finger stays within 15 um of the ring.

The rings of the mirrors, pairs, resistors and pnp bases are drawn by the same code, in terramp/layout/ring.py.

| Port | Description |
|---|---|
| S, D | Source and drain, on metal2 to the left and right of the ring |
| G | Gate, on metal2 above the ring |
| B | Bulk and ring, on metal1 |

## Setting up

You need the SKY130A PDK under `$PDK_ROOT`, Magic 8.3, Netgen, xschem 3.4, ngspice 45, KLayout 0.30, Python 3.11, and `signoff`, the sign-off command installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off.

To create the virtual environment, install the package and build every layout and netlist from source, run:

    make

To run the unit tests and, beside them, `signoff run` on every configuration in signoff/, run:

    make -j2 check

Each of the two jobs runs under `python -m terramp.cputime run`, which samples its process tree every 20 ms and writes the user and system time of every process to build/cpu/. `python -m terramp.cputime report build/cpu` prints the wall and CPU time of the build, of pytest and of each signoff check, placing every process by the folder it ran in (build/signoff/NAME/CHECK, cells/CELL for LVS and cells/CELL/rc for the rc extraction of pex, a fault copy for faults). The time of processes that ended between two samples is printed on its own line, and a record or signoff report that cannot be read fails CI.

`python -m terramp.profile --lock DIR --startup DIR --pd DIR` reruns, from run folders of `signoff sim` at tt, one locked period of the lock bench, the first six periods of the start from above and the pd bench with ngspice's `rusage all`, each also with linear resistors in place of the kit's res_xhigh_po bodies, with KLU and, for the start, without the lock monitor, and prints the time points, Newton iterations, device evaluation and matrix times and the CPU time of each (doc/pwll.rst, "Run time").

## Checks

`signoff run signoff/primitives.toml` runs the kit's DRC in Magic and KLayout, LVS in Netgen, parasitic extraction, the benches on the extracted netlists at the three corners of the specification, and the planted faults. The specification is the locked file signoff/primitives.limits.toml. Items that are not met yet are listed in signoff/pending with their reasons.

| Bench | Instances | Figure |
|---|---|---|
| benches/mirror.sp | every sweep mirror at 0.2 uA, outputs held at the diode voltage | ratio_error_pct of each output |
| benches/diffpair.sp | every sweep pair with a 0.2 uA tail and 1 Mohm loads, nulled by a feedback source | offset_mv |
| benches/resistor.sp | every sweep resistor at 50 mV, against the generator's value | value_error_pct |
| benches/mim.sp | every ratioed sweep array, each group driven alone at 1 MHz, and Cp | ratio_error_pct |
| benches/pnp.sp | both pnp arrays at 1 uA into E1 and 1 uA into E8 | dvbe_error_mv |

The resistor and pnp benches print raw figures, and `python -m terramp post-resistor` and `post-pnp` turn them into the judged figures against the generator's value and (kT/q) ln 8 at the corner's temperature.

`signoff run signoff/pwll.toml` judges the ramp block against signoff/pwll.limits.toml at its five corners. Its cells, benches and own rows are in signoff/parts/pwll.toml, which every PWLL configuration includes. The PWM core, the bias generator, the pump, the comparator and pd_logic are laid out, so their rows are judged on their extracted netlists. The block's top level (pwll) has no layout yet, so its rows are judged on its schematic (as ROW/schematic items) with the extracted primitives around them.

### Block cells

`make blocks` (part of `make`) draws pwm_core, biasgen, pump, the comparator, boostdly and pd_logic from their netlisted schematics with `python -m terramp blocks`. terramp/netlist.py reads build/spice/CELL.spice into its devices (model, W, L, finger count, terminals) and subcell instances, and stops on a missing file, a garbled line or an unknown model with a message that names the line. terramp/blocks/draw.py places the devices of each bulk net in a row inside their own tap ring (the pump's switches in a p-well on VDUM over deep n-well, with an n-well ring on VDD), places primitive instances (mirror, pair, resistor) from their own GDS and draws a MiM device on its own plate. Each row is wired on metal1 tracks in a channel above it (gates) and one below it (sources, drains and bulks), with metal2 stubs from the terminals and metal2 columns for nets that reach more than one channel. With `beside` (pwm_core, biasgen, the pump, the comparator, boostdly and pd_logic) such a column stands among the net's own pins where the rows leave room, and elsewhere right of the rows, so that channel tracks can be shared and rows need not be as wide as the widest. A cell may also stand subcell instances in an edge column right of the rows (the comparator's loads), mirror an instance left to right or turn it upside down, raise a small ring to the top of a taller row, and run chosen ports' tracks to the left edge. Every net is labelled on its track under its schematic name, and the ports are metal1 labels. A row may also be a run of gate cells, an instance may be turned a quarter clockwise (the long resistors of pd_logic and boostdly lie along their rows), and a net that stays in one row may be joined by a column in a gap of that row. A MiM may stand tall (boostdly's and pd_logic's), from the foot of its row over the next row, which must hold no metal3 or via2 under its plate, and a column beside its pins keeps clear of gate cells with metal2 of their own (edgeff). A device that the drawer cannot place stops the build with its name. terramp/blocks/cells.py gives each cell's rows. `make plots` draws each cell to doc/layout_CELL.png, the start of pd_logic's first gate row to doc/layout_gaterow.png, and the floorplan of the top cell to doc/floorplan.png with its tables in doc/floorplan.rst (`python -m terramp.floorplan`, which reads every cell's box and port labels from its GDS and the nets between the cells from build/spice/pwll.spice).

The gate cells inv1, nand2, nor2, nor3 and edgeff and the tap cell tap1 are drawn by terramp/blocks/gates.py from their own schematics, 4.0 um high on a 0.46 um site (terramp_core), with VDD and VSS rails on metal1 that join by abutment, li1 inside the gates and metal1 pads for their pins. edgeff holds its six gates in one cell and joins them on metal2 tracks inside it, and its ports leave from pads above those tracks. The build writes a LEF abstract of each to build/lef/ with the site in build/lef/site.lef. tap1 ties the n-well and the substrate and holds a small decoupling nfet (gate on VDD), because signoff's LVS refuses an analog cell with no device; pd_logic and boostdly place their taps as instances of their schematics, so that the layout and the schematic hold the same decoupling nfets. `python -m terramp.truth CELL ...` simulates each gate cell's truth table at tt from its extracted netlist (build/extracted/, from `signoff extract`), every input vector in Gray order and edgeff's clear, arm and set sequence, and fails on an output off its rail by more than a tenth of VDD, or on a missing or garbled figure.

| Bench | Set-up | Figures |
|---|---|---|
| benches/ota.sp | the PWM core with a loop probe between the OTA output and the follower gate, AC at Vcont of 0.24 V, 0.4 V and 0.62 V | loop_gain_db, unity_gain_khz, phase_margin_deg, rbias_top_v and rbias_headroom_v (Rbias's top at the point nearest a rail, a point that settled on a false solution being started again 10 uV higher up to three runs) |
| benches/pwm.sp | the PWM core open loop into mim_cramp, Vcont forced at 0.24 V to 0.62 V | t2_us, follow_error_mv, rbias_top_v and rbias_headroom_v (at the ramp's release, the run nearest a rail), and from `python -m terramp post-pwm` t2_formula_error_pct and pwm_gain_error_pct against the sizing |
| benches/comparator.sp | the comparator from the bias generator, and a copy at the bias currents that the bias resistor's silicon drift gives, on a 20 mV/us ramp | delay_ns, reset_b_v, supply_ua |
| benches/comparator_trip.sp | the same two comparators on a 0.25 mV/us ramp, also over 30 mismatch samples | offset_mv, offset_silicon_mv, hysteresis_mv |
| benches/bias.sp | the bias generator from VDD ramped in 10 us out of its zero-current state | supply_ua, and from `python -m terramp post-bias` start_us and each output current |
| benches/pd.sp | pd_logic with REFCLK and B from the bench on one instance: FB 3 us early, 3 us late, missing, 50 ns after the falling edge and held for 1 us, and 2 us after it | width_error_us of UP and DN in each case, blanking_ns, tb_us from UP and from DN, boost_error_us of BOOST_UP and BOOST_DN in each case |
| benches/pd_edge.sp | the other cases of pd_logic on instances of their own, so that they do not share the first instance's time points: 0.5 us pulses of either sense and a period with OVERRIDE high, and two power-up instances (DN set with REFCLK low, UP set with REFCLK high; the startup bench holds the other two pairings at every corner) | width_error_us and boost_error_us of each case |
| benches/pump.sp | the pump on the PWM core and the bias generator, Vcont held at 0.24 V, 0.62 V and 0.92 V | up_na, dn_na, mismatch_pct, up_charge_fc, dn_charge_fc, pair_error_ns, leakage_pa, override_rbias_v, boost_up_na, boost_dn_na, boost_error_pct (against 4 Ip of its sense), vdum_offset_mv during each boosted pulse; an operating point whose Rbias top lies more than 0.1 V from Vcont is solved again from 10 uV higher, and the bench stops after three such points |
| benches/lock.sp | the whole block (pwll), one-period closed-loop runs from a preset Vcont, a secant search for the Vcont whose change over a period is zero; its nodesets are benches/lock_nodesets.inc. A mismatch sample starts where the typical run locked and takes its first step with the typical loop_factor (benches/lock_typical.inc, written by `make lock-typical`), and prints no loop_factor when its first run already lies within the search's 100 uV | ramp_time_error_pct, peak_error_pct, supply_current_ua, vcont_v, loop_factor, widest_pulse_ns (the longer of the UP and DN time of the locked period) |
| benches/startup.sp | the whole block, one case a run, chosen by the parameter case: 0 the start from below (Vcont 0 V, DN set, REFCLK high), 1 the start from above (Vcont 0.3 V above the lock value at its first FB, UP set, REFCLK low), each until ten periods in a row hold the ramp time within 1%, an early stop, or 200 periods, and 2 a power-up with VDD and REFCLK ramped in 10 us. The locked rows startup_lock and lock_time give no case and judge the start from below; startup_lock_above, startup_start and the power-up rows give theirs with `at`, so signoff runs the three cases side by side | powerup_up_pct and powerup_bias_mv (case 2), floor_stop_mv, start_v, lock_periods and lock_time_ms (periods times 100 us, printed only when the case locked) of cases 0 and 1, start_error_mv of case 1 |
| benches/ramp_charge.sp | the comparator from the bias generator, its input taken from 0 V to VREF | input_charge_fc, which the RAMP trim is sized for |

benches/lock_nodesets.inc is generated by `python -m terramp nodesets --jobs 8` (84 operating points of pwll, about a minute on 8 cores) and committed; make it again whenever a schematic of the block changes, because a nodeset on a net that the block has lost stops ngspice (doc/pwll.rst, "Operating point of the lock bench"). With `--fresh` it starts from the bench's hand nodesets only.

`python -m terramp sizing` prints the sizing table of doc/pwll_sizing.rst, which a test holds to terramp/sizing.py. The RAMP trim follows the design load, 50 fF. To build the block for another load, run `python -m terramp build ramp_trim --ramp-load 6.5e-14`. A load below about 45 fF cannot be balanced, because the trim would be smaller than the kit's smallest MiM, and the build stops with an error.

To run the benches at the corner crossings beyond the specification's corners (cold and hot against slow and fast, low supply, passives against transistors, and for the ramp block the two corners with REFCLK scaled by the resistor drift that ngspice drops), run the following outside CI. It runs the spec check only, and goes on to the ramp block when the primitives' run fails.

    make crossings

To compare the lock bench's loop_factor at tt with a plain 20-period closed-loop run from 20 mV above the equilibrium that the bench found, to fit the last ten ramp times of the start from below to Tinf + A q^n with q the lock bench's loop_factor (`python -m terramp tinf-check`, which fails unless Tinf lies within 0.05% of the lock bench's ramp time), and to run the startup bench at tt with the other three pairings of flip-flop and REFCLK phase of each case, run the following outside CI. The settling check fails unless the error left after 20 periods is within a factor of 1.5 of loop_factor to the 20th power. `python -m terramp startup-worst` prints the lock time of each case's log and the worst of them, and fails when a case printed none, and `python -m terramp lock-typical --check` fails when benches/lock_typical.inc lies more than 100 uV from the lock run at tt.

    make full

The geometry checker reads the built GDS with the klayout module and checks what DRC and LVS cannot see.

    make geometry

It pairs every finger, MiM unit or outer emitter with the one of its own device nearest its point reflection through the common centre, and fails when a partner lies more than 10 nm from that point. It pairs single fingers because one finger moved by d shifts the centroid of an n-finger device by only d / n. It also requires the centroid of every MiM group on the common centre, the centroid of the eight pnp emitters on the single one, and one closed tap ring around all diffusion and poly, with closed li and metal1 loops over it, contacts on all four sides and one labelled net. It exits non-zero on a violation, a missing or unreadable GDS, or a cell that holds nothing to check.

| Fault | Patch | Caught by |
|---|---|---|
| mirror_finger_shift | tests/faults/mirror_finger_shift.patch moves one finger of mirror_plvt_pwll by 15 nm | `make geometry` |
| ring_gap | tests/faults/ring_gap.patch cuts a 5 nm gap through every guard ring | `make geometry` |
| pd_forced_fb | tests/faults/pd_forced_fb.patch takes the falling-edge clear off the phase detector and forces an FB edge on overflow, and places the gates it adds in pd_logic's layout | the pd_width row of signoff/pwll.toml, on the extracted pd_logic |
| pd_forced_fb_startup | the same patch | the startup_lock row of signoff/pwll.toml: the start from below at its floor stop in the tenth period |
| pump_dn_open | tests/faults/pump_dn_open.patch takes the source of the pump's main DN switch off Vcont on the schematic, until the top level is laid out | tests/test_startup_dn_open.py at tt: the start from above must end by the no-progress rule in under 60 periods |
| pump_switch_open | tests/faults/pump_switch_open.patch leaves out the via1 between the drain of the pump's UP switch and its wire in the block drawer | the pump_mismatch row of signoff/pwll.toml, on the extracted pump (fault pump_switch_open), and LVS of the pump cell (fault pump_switch_open_lvs) |
| cramp_cut | tests/faults/cramp_cut.patch turns a fifth of the internal Cramp group's units into dummies | the converter_peak row of signoff/pwll.toml |
| converter_mirror_wide | tests/faults/converter_mirror_wide.patch draws the converter output fingers of the mirror 10% wider | the converter_peak row of signoff/pwll.toml |
| pump_swapped | tests/faults/pump_swapped.patch swaps the pump's UP and DN steering at the top level, in the main and the boost branches | the loop_factor row of signoff/pwll.toml |
| nand2_pfet_gate | tests/faults/nand2_pfet_gate.patch gates nand2's second pfet from input A in the gate-cell generator | LVS of nand2 (signoff fault nand2_pfet_gate), and its truth table at A high, B low in tests/test_truth.py |

LVS judges every guard ring as the bulk net (B) of the devices inside it, in the guard ring cells as in the mirrors, pairs and resistors. A ring with a gap is still one net, so LVS cannot see the gap, and the ring check of `make geometry` catches it.

## Benchmark

To print the time from parameters to GDS for each sweep instance, one at a time, run:

    make bench
