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
     - 6 segments at 0.35 um, solved for the Rbias of terramp/sizing.py (1.914 Mohm)
     - 495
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
     - 10 um units, 1:1 with 50 units per group, 12 x 12 with a dummy ring
     - 17,459
   * - mim_1to8
     - 5 um units, 1:8 with 2 units per part, 4 x 11 with a dummy ring
     - 1,744
   * - mim_odd
     - 8 um units, 1:2 with 3 units per part, 5 x 5 with a dummy ring
     - 2,138
   * - mim_cp
     - 30 um units, 12 units (Cp), 3 x 4 without a ring
     - 11,534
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
     - -0.147
     - 0.102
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

Magic's extraction couples any metal4 over a MiM unit to the metal3 bottom plate, although
the top plate lies between them at its own potential. Each unit is therefore contacted
through one mimcc contact of the minimum 0.32 um, which holds a single via3 cut, under a
0.33 um metal4 pad, and reached by a 0.3 um metal4 stub. In the checkerboard of mim_cramp the
contact sits against the side of the unit that faces its track, so that 0.17 um2 of metal4
lies over each unit. In the other arrays it sits at the centre of the unit, and the stubs
become straps along each column or, in mim_cp, along each row. The kit model gives 2 fF/um2
over each side of a unit grown by 0.15 um, so 10.30 pF for 50 units of 10 um and 21.82 pF
for twelve of 30 um at tt. The table compares the extracted figures of that run with
``signoff sim signoff/primitives.toml mim --schematic``, which holds the units alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cramp, model
     - Cramp T1
     - Cramp T2
     - Cp, model
     - Cp
   * - tt, 27 C
     - 10.302 pF
     - 10.447 pF (+1.40%)
     - 10.451 pF (+1.44%)
     - 21.817 pF
     - 21.881 pF (+0.29%)
   * - ss, 125 C, cap high
     - 11.703 pF
     - 11.847 pF (+1.23%)
     - 11.851 pF (+1.27%)
     - 24.479 pF
     - 24.543 pF (+0.26%)
   * - ff, -40 C, cap low
     - 8.998 pF
     - 9.142 pF (+1.60%)
     - 9.147 pF (+1.65%)
     - 19.295 pF
     - 19.359 pF (+0.33%)

Each Cramp group carries about 0.145 pF of wiring, and the two groups differ by 0.004 pF.
Nearly all of it lies in the six metal4 tracks and the bus of the group, which run over the
bottom plate in the column gaps. Six tracks of about 116 um at 0.3 um, at 84.03 aF/um2 and
70.52 aF/um for each edge, already account for 0.12 pF. The groups therefore read within
1.5% of the model at tt and ss, but 1.6% above it at ff, where the model is lowest. Cp
carries 0.064 pF in its straps.

The largest resistor error is res_short, a single 1 um segment of 3.15 kohm. Magic extracts
about 27 ohm of contact resistance at each head, which the kit's head term already holds,
so a short resistor reads high by 1.7%. The 1.914 Mohm Rbias reads 0.02% high.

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

The area table of the architecture gives 16,800 um2 for the two Cramp with their dummy ring,
11,500 um2 for Cp and 6,000 um2 for the mirror. mim_cramp takes 17,459 um2, because it holds
100 units (50 per group, a multiple of five) where the table assumed 98, and its plate margin
and buses add 3%. mim_cp takes 11,534 um2. mirror_plvt_pwll takes 8,951 um2, because its three
1,600 um2 devices already hold 4,800 um2 of gate in fingers of 20 um by 20 um, each finger has
its own diffusion, buses and tap strips, and the row-end dummies are as long as the
fingers. Both overruns are listed as misses (tests/test_area.py). Together they take about
3,600 um2 of the 11,000 um2 that the plan keeps under the 60,000 um2 limit.
