* stand-in for the pwll block, driven by sequences that tests/test_startup_bench.py writes
* Vcont, PHI and the UP flip-flop come from ideal sources that the test fills for each case:
* the power-up run (pup = 1), case A from below (up = 0) and case B from above (up = 1). The
* sequences are in tests' own include, which defines the nodes seq_vc_a, seq_phi_a, seq_vc_b,
* seq_phi_b and seq_up_pup, each against VSS. Every net that the startup bench presets, reads or
* checks for a false operating point is here, under the name that the real block gives it.
.subckt pwll VDD VSS REFCLK VREF OVERRIDE ICONST RAMP FB
.include standin_sequences.inc
Bvc vcont VSS V = {up} > 0.5 ? v(seq_vc_b) : v(seq_vc_a)
Bup upq VSS V = {pup} > 0.5 ? v(seq_up_pup) : 0
Rdnq dnq VSS 1meg
* the internal ramp: at VREF, or at forced_standin's 0 V where the test plants FB with no crossing
Bramp rampdrv VSS V = {1 - forced_standin}
Rramp rampdrv ramp_int 1k
Rfb FB VSS 1meg
Rsupply VDD VSS 1meg
Xpd VSS vcont pdstub
Xbias VSS biasstub
Xcore VSS vcont corestub
Xcmp VSS cmpstub
.ends

* PHI of each case; the flip-flop nets that the bench presets sit on resistors
.subckt pdstub VSS vcont
Bphi phi VSS V = {pup} > 0.5 ? {vdd} : ({up} > 0.5 ? v(seq_phi_b) : v(seq_phi_a))
.include standin_sequences.inc
Rphib phib VSS 1meg
Rufqb ufqb VSS 1meg
Rdfqb dfqb VSS 1meg
Xfu VSS armstub
.ends

.subckt armstub VSS
Rarm arm VSS 1meg
Rarmb armb VSS 1meg
.ends

* the bias generator's gates: shifted by bias_shift_standin in the power-up run only
.subckt biasstub VSS
Vnb nb VSS {0.5 + bias_shift_standin * pup}
Vpb pb VSS 1.0
.ends

* Rbias's top at Vcont's start value, or false_standin away from it
.subckt corestub VSS vcont
Vvr vr VSS {vstart + false_standin}
.ends

.subckt cmpstub VSS
Vo1m o1m VSS 1.0
Vo1p o1p VSS 1.0
.ends
