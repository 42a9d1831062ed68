Primitive sweep
===============

The primitives of release 0.1 are signed off as the sweep of terramp/sweep.py, in
``signoff run signoff/primitives.toml`` at the three corners of the specification
(tt; ss, 125 C, 1.62 V with res and cap high; ff, -40 C, 1.98 V with res and cap low).
Every figure on this page comes from that run on the build of the commit that added the PWM
core of the ramp block and its comparator and bias generator (which resized mirror_plvt_pwll,
diffpair_plvt_ota and res_rbias and added res_biasgen and res_cmpload), unless its row names
another run. Every cell below is clean in both DRC decks,
passes extraction and matches its schematic in LVS. A guard ring cell holds one MOSFET whose
bulk is the ring, so LVS judges the ring as the bulk net (B) of that device.

Sweep
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Parameters
     - Area (um2)
   * - mirror_n_1to1
     - nfet_01v8, W 2 um, L 2 um, 1:1, 4 fingers per unit
     - 278
   * - mirror_p_1to4
     - pfet_01v8, W 4 um, L 4 um, 1:4, 2 fingers per unit
     - 658
   * - mirror_nlvt_odd
     - nfet_01v8_lvt, W 3 um, L 1 um, 1:2, 3 fingers per unit, 3 x 3 grid
     - 347
   * - mirror_plvt_pwll
     - pfet_01v8_lvt, W 20 um, L 20 um, 1:1:1, 4 fingers per output (1,600 um2), 2 rows, gate on
       its own port (G) for the cascodes of the PWM core
     - 8,951
   * - diffpair_n_abba
     - nfet_01v8, W 1 um, L 0.5 um, ABBA
     - 111
   * - diffpair_plvt_ota
     - pfet_01v8_lvt, W 1 um, L 4 um, ABABBABA (the OTA input pair)
     - 432
   * - diffpair_p_odd
     - pfet_01v8, W 2 um, L 1 um, 3 fingers of each device in each of 2 rows
     - 330
   * - diffpair_n_comp
     - nfet_01v8, W 4 um, L 1 um, 2 fingers of each device in each of 2 rows
     - 339
   * - res_rbias
     - 6 segments at 0.35 um, solved for the Rbias of terramp/sizing.py (1.920 Mohm with the
       stacked Cramp, run of ab737ae)
     - 496
   * - res_biasgen
     - 8 segments at 0.35 um, solved for 1.473 Mohm (the bias generator's resistor)
     - 374
   * - res_cmpload
     - 6 segments at 0.35 um, solved for 3.2 Mohm (the comparator's first-stage loads)
     - 775
   * - res_boost
     - 4 segments at 0.35 um, solved for 1.7698 Mohm (the acquisition boost's delay, first drawn
       as 2 segments of 120 um; its area is from ``signoff run signoff/primitives.toml``,
       2026-12-23)
     - 543
   * - res_short
     - 1 segment at 0.69 um, l 1 um
     - 62
   * - res_mid
     - 2 segments at 1.41 um, l 10 um
     - 191
   * - res_wide
     - 4 segments at 2.85 um, l 20 um
     - 646
   * - mim_cramp
     - stacked 8.75 um units, 1:1 with 30 units per group, 5 x 14 with two dummy columns
     - 8,063
   * - mim_checker
     - 10 um units, 1:1 with 8 units per group, 6 x 6 with a dummy ring (the checkerboard)
     - 4,500
   * - mim_1to8
     - 5 um units, 1:8 with 2 units per part, 4 x 11 with a dummy ring
     - 1,744
   * - mim_odd
     - 8 um units, 1:2 with 3 units per part, 5 x 5 with a dummy ring
     - 2,138
   * - mim_cp
     - 30 um units, 12 units (Cp), 3 x 4 without a ring
     - 11,534
   * - mim_stack_1to8
     - stacked 5 um units, 1:8 with 2 units per part, 2 x 11 with two dummy columns
     - 1,219
   * - mim_stack_odd
     - stacked 8 um units, 1:2 with 3 units per part, 3 x 5 with two dummy columns
     - 1,645
   * - mim_stack_sheet
     - stacked 20 um units, 4 units of one group, 2 x 2 without dummies
     - 2,100
   * - pnp_w340, pnp_w068
     - 3 x 3 pnp_05v5 at W3p40L3p40 and W0p68L0p68
     - 449, 170
   * - ring_ptap_small
     - ptap ring around 2 x 2 um, nfet_01v8, W 1 um, L 0.5 um
     - 14
   * - ring_ntap_wide
     - ntap ring around 40 x 12 um, pfet_01v8, W 10 um, L 1 um
     - 571

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
     - Status
   * - mirror_ratio (%)
     - -1 to 1
     - -5.5e-4
     - 6.6e-4
     - met
   * - diffpair_offset (mV)
     - -0.5 to 0.5
     - -3.3e-5
     - 1.2e-4
     - met
   * - mim_ratio (%)
     - -0.5 to 0.5
     - -0.441
     - 0.121
     - met
   * - resistor_value (%, tt only)
     - -2 to 2
     - 0.019
     - 1.704
     - met
   * - pnp_delta_vbe (mV)
     - -1.5 to 1.5
     - 0.45
     - 3.89
     - missed by pnp_w068

The mirror and the pair are matched by construction and their systematic errors are
parts per million.

The MiM rows and areas above, and every MiM figure below, come from
``signoff run signoff/primitives.toml`` on the build of da35b44 (2026-12-23), which made
mim_cramp stacked and added the stacked instances and mim_checker. The run on ab737ae
(2026-12-23), which adds the planted case cramp_upper_missing, gave the same MiM figures. Both
runs were clean in DRC, LVS and extraction for all 27 cells, and the second caught all three
planted layout faults of the configuration. The mim_ratio row ran from -0.441%
(mim_stack_1to8 at ff) to +0.121% (mim_checker at ff).

MiM arrays
----------

An array of cap_mim_m3_1 units shares one metal3 bottom plate. Magic's extraction couples any
metal4 over a MiM unit to the metal3 bottom plate, although the top plate lies between them at
its own potential. Each unit of a single-layer array is therefore contacted through one mimcc
contact of the minimum 0.32 um, which holds a single via3 cut, under a 0.33 um metal4 pad, and
reached by a 0.3 um metal4 stub. In the checkerboard of mim_checker the contact sits against the
side of the unit that faces its track, so that 0.17 um2 of metal4 lies over each unit. In the
other single-layer arrays it sits at the centre of the unit, and the stubs become straps along
each column or, in mim_cp, along each row. The kit model gives 2 fF/um2 over each side of a unit
grown by 0.15 um, so 21.82 pF for twelve units of 30 um at tt, and mim_cp reads 21.881 pF
(+0.29%) after extraction. Its straps carry 0.064 pF.

Stacked arrays
~~~~~~~~~~~~~~

With ``stacked=True`` every unit is a cap_mim_m3_1 with a cap_mim_m3_2 over it, in parallel.
Metal3 and metal5 are sheets on the bottom net (VSS), and metal4 between them is the top plate
node of the unit's group. The two capacitors have the same area capacitance, so a stacked unit
holds about twice the capacitance of a single one on the same footprint, and its node is
shielded above and below. The units of one column share a single metal4 plate, so every group
is placed in whole columns, and a 1:1 pair needs an even number of columns in each group to
share a centre. The kit's rules for the upper capacitor set the geometry:

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
     - Drawn
   * - Metal4 enclosure of capm2 (cap2m.3)
     - 0.14 um
     - 0.14 um on every side of every upper capacitor
   * - Metal4 plates apart (cap2m.2b)
     - 1.2 um
     - 1.22 um between column plates, from a 1.5 um gap between units
   * - capm2 to other metal4 (cap2m.11 in Magic)
     - 1.34 um
     - 1.36 um to the next column's plate, 1.44 um to the bus above, 1.3 um exits
   * - No via3 under capm2 (cap2m.8)
     - 0.08 um clear in Magic
     - the lower capacitor's contact lies 0.2 um clear of the upper capacitor
   * - capm2 enclosure of via4 (cap2m.4)
     - 0.2 um
     - one 1.18 um mim2cc at the centre of each upper capacitor

The lower capacitor's contact cannot lie under the upper capacitor, so the lower capacitor is
drawn 0.72 um longer than the upper one, and its contact sits in that strip, beside the upper
capacitor and under the column's metal4 plate. The upper capacitor keeps the square footprint
(8.75 um x 8.75 um in mim_cramp over a lower capacitor of 8.75 um x 9.47 um). The generator
writes both devices of every active unit into the subcircuit, the upper one with its top plate
(metal5, the bottom net) first, as LVS expects.

T1 plates rise to a metal4 bus above the array and T2 plates fall to a bus below it, each by an
exit of 1.3 um from the plate's end, so both groups of a 1:1 pair have the same number of exits
of one length on metal4. Their buses span the whole active width. The bus of a ratioed group
spans only its own columns, so that it runs over no exit of the other group. The dummy ring of
a stacked array is the two outer columns, with their plates tied to metal3 by via3 and to
metal5 by via4 down ties outside the columns, because whole columns already give every group
the same units at the upper and lower edges. The last group takes the outer columns, beside
the dummies, so the converter group (T2) of mim_cramp carries the larger wiring, which keeps
the RAMP trim on the internal ramp above the kit's smallest MiM.

``make geometry`` checks a stacked array on both capacitor layers: every group's centroid and
each unit's partner on capm and, separately, on capm2, where a unit's group is the metal4 plate
under it. Every group must also hold as many units on one layer as on the other. All four
stacked instances passed with every centroid and partner at 0.0 nm. The planted fault
cramp_upper_missing leaves the upper capacitor out of one T1 unit of mim_cramp and must fail
that check with "group T1 on capm2: its centroid lies ...". In ``make geometry`` on a patched
copy (2026-12-23), T1 on capm2 lay 885.9 nm off its layer's centre.

The mim bench drives each group of every ratioed array alone, and compares the stacked units
with a unit of the kit's own two devices. Magic counts the metal4 plate against both sheets
beside the two MiM devices, although the capacitor plates lie between them, so an extracted
stacked array reads 4% to 6% above the kit model. That excess is common to both groups, and
the ratios hold. The figures are those of the run above. The model column is
``signoff sim signoff/primitives.toml mim --schematic`` (2026-12-23), which holds the units alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cramp, model
     - Cramp T1
     - Cramp T2
     - 20 um stacked unit, kit
     - mim_stack_sheet, a unit
   * - tt, 27 C
     - 9.890 pF
     - 10.415 pF (+5.31%)
     - 10.421 pF (+5.37%)
     - 1.653 pF
     - 1.726 pF (+4.42%)
   * - ss, 125 C, cap high
     - 11.259 pF
     - 11.785 pF (+4.67%)
     - 11.790 pF (+4.72%)
     - 1.860 pF
     - 1.934 pF (+3.93%)
   * - ff, -40 C, cap low
     - 8.619 pF
     - 9.144 pF (+6.10%)
     - 9.150 pF (+6.16%)
     - 1.458 pF
     - 1.531 pF (+5.02%)

Each Cramp group carries about 0.53 pF of wiring, and the converter group 5.4 fF more than the
internal one (531.1 fF against 525.6 fF to VSS, the substrate and the other group in
``signoff extract signoff/primitives.toml mim_cramp``, 2026-12-23). The ratio errors of the
stacked arrays were +0.046% to +0.059% for mim_cramp, -0.334% to -0.441% for mim_stack_1to8 and
+0.059% to +0.077% for mim_stack_odd. The two units of mim_stack_1to8's small group face the
plates of the large group on both sides at 1.22 um, with no room for a shield. With both of its
buses across the whole width, it read -3.3% at ff.

On the schematic a stacked unit reads 329.66 fF at tt for mim_cramp and 1,653.11 fF for 20 um.
Both agree within 0.01% with the combined models that the benches load (2 fF/um2 over each side
grown by 0.15 um, on both layers), and within 0.3% with the area and perimeter figures of both
layers in the kit's ngspice models (tests/test_mim_stacked.py), so a missing upper plate would
read half.

The largest resistor error is res_short, a single 1 um segment of 3.15 kohm. Magic extracts
about 27 ohm of contact resistance at each head, which the kit's head term already holds,
so a short resistor reads high by 1.7%. The 1.920 Mohm Rbias of the stacked Cramp reads 1.92004
Mohm, 0.01% high, at tt in the run of ab737ae.

pnp_w340 meets its row at +0.45 mV to +0.96 mV. pnp_w068 does not. The kit model of the
W0p68L0p68 device has an ideality factor of 1.028 and 219 ohm of emitter resistance, so its
delta VBE exceeds (kT/q) ln 8 by at least 1.5 mV at 27 C and 2.0 mV at 125 C, whatever the
current. The table below records three attempts, rerun with ``signoff sim`` on the extracted
netlists at the three corners of the specification (the schematic netlists give the same
figures). None brings the small array inside 1.5 mV at every corner, and the best
worst-corner figure is +2.37 mV. The row stays open in signoff/pending, recorded as out of
reach. The records *pnp_delta_vbe at 100 nA*, *pnp_delta_vbe at 1 uA* and *pnp_delta_vbe at
10 uA* give each attempt with the command that repeats it.

.. list-table::
   :header-rows: 1

   * - Current into E1 and into E8
     - tt, 27 C
     - ss, 125 C
     - ff, -40 C
   * - 100 nA
     - +2.18 mV
     - +2.37 mV
     - +1.53 mV
   * - 1 uA (the bench)
     - +2.91 mV
     - +3.89 mV
     - +1.95 mV
   * - 10 uA
     - +10.26 mV
     - +16.57 mV
     - +7.07 mV

Corner crossings
----------------

``make crossings`` runs every bench at six more corners that the specification's ranges
allow: ss at -40 C and 1.62 V, ff at 125 C and 1.62 V, ss hot with res and cap low, ff cold
with res and cap high, sf at 125 C and 1.62 V, and fs at -40 C and 1.98 V. It runs the spec
check only. In its run on the same build no row moved beyond the figures above. The largest
mirror error was 6.6e-4% and the largest pair offset 1.2e-4 mV (sf, 125 C, 1.62 V), and the
largest MiM ratio error was 0.147%, at the ff corner of the specification, because the MiM
capacitances follow the cap corner alone. pnp_w340 stayed between +0.45 mV and +0.96 mV, and
pnp_w068 between +1.95 mV and +3.89 mV, which the open pnp_delta_vbe row already holds.

Area against the plan
---------------------

The area table of the architecture gives 11,500 um2 for the stacked Cramp, 11,500 um2 for Cp
and 6,000 um2 for the mirror. The stacked mim_cramp takes 148.08 um x 54.45 um, 8,063 um2
(130.6 um x 133.6 um, 17,459 um2, in single-layer units of 10 um), because its dummies are two
columns rather than a ring and its units sit 1.5 um apart. mim_cp takes 11,534 um2. mirror_plvt_pwll takes 8,951 um2, because its three
1,600 um2 devices already hold 4,800 um2 of gate in fingers of 20 um by 20 um, each finger has
its own diffusion, buses and tap strips, and the row-end dummies are as long as the
fingers. The mirror's overrun is listed as a miss (tests/test_area.py).
