# terramp

terramp is a Python library of SKY130 analog layout primitives and the PVT-compensated ramp generator that is built from them. The ramp generator is a pulse-width-locked loop (PWLL) for a low-power single-slope converter. Its ramp duration is locked to half the REFCLK period and its height is set by VREF, so a second ramp on the same current mirror reaches VREF over process, supply and temperature.

Every layout is drawn by Python that writes Magic 8.3 Tcl. Magic runs in batch, one run folder for each cell, and writes the GDS. Each generator also writes the SPICE subcircuit of its cell from the same parameters, without reading the layout, so LVS compares two independent views. Nothing that is built is committed.

## Primitives

| Generator | Module | Devices | Status |
|---|---|---|---|
| Common-centroid current mirror, 1:N and 1:1:1 | terramp/primitives/mirror.py | nfet_01v8, pfet_01v8 and their _lvt variants | built |
| Tap guard ring | terramp/primitives/guardring.py | ptap in the substrate, ntap in an n-well | built |
| Interdigitated differential pair | terramp/primitives/diffpair.py | nfet_01v8, pfet_01v8 and their _lvt variants | built |
| Unit-cell MiM array | | cap_mim_m3_1 | not built yet |
| Serpentine poly resistor | terramp/primitives/resistor.py | res_xhigh_po at 0.35, 0.69, 1.41, 2.85 and 5.73 um | built |
| 1:8 pnp array | | pnp_05v5 | not built yet |

A mirror places its fingers on a grid so that every finger has a partner of the same device at the point reflection through the centre of the grid. Partners are drawn mirrored, so each device has as many fingers with the source on the left as on the right. Each row ends in a dummy whose gate, source and drain are tied to the guard ring (port B). Sources and drains are strapped on metal1 down to metal2 buses below each row, gates up to buses above it, and metal1 tracks on the left join the rows. Every port is labelled on metal2 outside the ring, and B on the ring's metal1. Tap strips between rows keep every diffusion within 15 um of a tap.

The reference device IN is diode-connected inside the cell.

| Port | Description |
|---|---|
| IN | Input drain and the common gate |
| OUT, or OUT1 and OUT2 | Output drains (1:N, or 1:1:1) |
| S | Common source |
| B | Bulk, guard ring and dummies |

The differential pair is drawn by the same array code as the mirror, with two gate buses (G1, G2), two drain buses (D1, D2) and a common source bus (S) that every finger reaches by the same strap. One row gives ABBA for two fingers of each device and ABABBABA for four. A device needs an even total count, because the two devices cannot share the single centre slot of a grid. An odd count in each row is placed in two rows (ABABAB over BABABA).

The resistor is a serpentine of equal res_xhigh_po segments joined in series on metal1, alternately at the top and the bottom, with a dummy segment at each side tied to the ptap ring. Both terminals (R0, R1) sit on the bottom edge and leave the ring on metal2, so a serpentine has an even number of segments, or a single one. You give either the model length of each segment (l_um) or the value (value_ohm), from which the length is solved on the 5 nm grid. The generator computes the value from the kit model's formula (sheet resistance, effective length and width, head resistance) at the model's reference temperature of 25 C and prints it when it builds.

Note that ngspice 45 applies no temperature coefficient to the body of the kit's res_xhigh_po, because that body resistor depends on its voltage. The simulated value at 27 C is therefore the 25 C value, and a simulated Rbias does not drift with temperature as the model's tc1 of -2.47e-3/K says it should (tests/test_kit_resistor.py). After extraction Magic adds the contact resistance of each head (about 27 ohm for each terminal), which the kit's head term already holds. That is 1.7% of the short 3.15 kohm sweep resistor and 0.02% of the 2.0 Mohm Rbias.

A generator checks its parameters before Magic starts. A size outside the kit's model bins, zero fingers, a ratio that cannot be placed in common centroid, a finger wider than 20 um (the latch-up tap distance) or an unknown device stops with an error that names the parameter.

The sweep that CI signs off is listed in terramp/sweep.py.

## Setting up

You need the SKY130A PDK under `$PDK_ROOT`, Magic 8.3, Netgen, ngspice 45, KLayout 0.30, Python 3.11, and `signoff`, the sign-off command installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off.

To create the virtual environment, install the package and build every layout and netlist from source, run:

    make

To run the unit tests and then `signoff run` on every configuration in signoff/, run:

    make check

## Checks

`signoff run signoff/primitives.toml` runs the kit's DRC in Magic and KLayout, LVS in Netgen, parasitic extraction, the benches on the extracted netlists at the three corners of the specification, and the planted faults. The specification is the locked file signoff/primitives.limits.toml. Items that are not met yet are listed in signoff/pending with their reasons.

The geometry checker reads the built GDS with the klayout module and checks what DRC and LVS cannot see.

    make geometry

It pairs every finger with the finger of its own device nearest its point reflection through the common centre of all active fingers, and fails when a partner lies more than 10 nm from that point. It pairs single fingers because one finger moved by d shifts the centroid of an n-finger device by only d / n. It also requires one closed tap ring around all diffusion and poly, closed li and metal1 loops over it, contacts on all four sides and one labelled net. It exits non-zero on a violation, a missing or unreadable GDS, or a cell that holds no fingers.

| Fault | Patch | Caught by |
|---|---|---|
| mirror_finger_shift | tests/faults/mirror_finger_shift.patch moves one finger of mirror_plvt_pwll by 15 nm | `make geometry` |
| ring_gap | tests/faults/ring_gap.patch cuts a 5 nm gap through every guard ring | `make geometry` |

A lone guard ring cell holds no device, and signoff's LVS fails such a cell. That item is open in signoff/pending, and the ring check of `make geometry` stands in for it. The rings inside the mirrors are held to LVS as their B port.

## Benchmark

To print the time from parameters to GDS for each sweep instance, one at a time, run:

    make bench
