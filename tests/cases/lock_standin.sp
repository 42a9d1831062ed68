* stand-in for the pwll block, with a Vcont map that the lock bench's search must find
* After each rising REFCLK edge a 1 us window moves Vcont towards v_standin. On the linear law
* the error left after one period is exactly q_standin times the error before it; on the
* square-root law the step is sqrt(|error| x 1 mV) times (1 - q_standin), so a secant step
* overshoots. PHI is cleared fb_late_standin after the rising edge, and RAMP peaks at
* peak_standin.
.subckt pwll VDD VSS REFCLK VREF OVERRIDE ICONST RAMP FB
Cv vcont VSS 1p
Vwin win VSS pulse(0 1 {fall + half} 1n 1n {1u - 2n} {period})
Bpump VSS vcont I = {1p / 1u} * v(win) * ({-ln(q_standin) * (1 - law_standin)} * ({v_standin} - v(vcont))
+ + {(1 - q_standin) * law_standin} * sgn({v_standin} - v(vcont)) * sqrt(abs({v_standin} - v(vcont)) * 1m))
Vramp rampsrc VSS pwl(0 0 {fall + 400n} 0 {fall + half} {peak_standin} {fall + half + 10n} 0)
Rramp rampsrc RAMP 1
Rfb FB VSS 1meg
Rsupply VDD VSS 1meg
Xpd VDD VSS pdstub
* UP from the rising edge for up_w_standin, DN for dn_w_standin before it
Vupq upq VSS pwl(0 0 {fall + half} 0 {fall + half + 1n} {vdd} {fall + half + up_w_standin} {vdd}
+ {fall + half + up_w_standin + 1n} 0)
Vdnq dnq VSS pwl(0 0 {fall + half - dn_w_standin} 0 {fall + half - dn_w_standin + 1n} {vdd} {fall + half} {vdd}
+ {fall + half + 1n} 0)

* the nets that the bench presets or gives nodesets, each on its own resistor
Rgate gate VSS 1meg
Rpgate pgate VSS 1meg
Rifloor ifloor VSS 1meg
Xcore VSS vcont corestub
Xbias VSS biasstub
Xpump VSS pumpstub
Xcmp VSS cmpstub
.ends pwll

* Rbias's top follows Vcont, or sits at 100 kV for a false operating point
.subckt corestub VSS VCONT
Evr vr VSS VCONT VSS {1 + false_standin * 1e5 / 0.4}
Rx x VSS 1meg
Rd1 d1 VSS 1meg
Rtail tail VSS 1meg
Rpcas pcas VSS 1meg
Rxin xin VSS 1meg
Xrb VSS rbstub
.ends corestub

.subckt rbstub VSS
Rn1 n1 VSS 1meg
Rn2 n2 VSS 1meg
Rn3 n3 VSS 1meg
Rn4 n4 VSS 1meg
Rn5 n5 VSS 1meg
Rn6 n6 VSS 1meg
Rn7 n7 VSS 1meg
Rn8 n8 VSS 1meg
Rn9 n9 VSS 1meg
Rn10 n10 VSS 1meg
Rn11 n11 VSS 1meg
Rn12 n12 VSS 1meg
Rn13 n13 VSS 1meg
.ends rbstub

.subckt biasstub VSS
Rnb nb VSS 1meg
Rpb pb VSS 1meg
.ends biasstub

.subckt pumpstub VSS
Rvdum vdum VSS 1meg
Rnref nref VSS 1meg
.ends pumpstub

* the comparator's first stage at 0 V, or at -1.06 V for a false operating point of its loads
.subckt cmpstub VSS
Vo1m o1m VSS {-1.06 * cmpfalse_standin}
Ro1p o1p VSS 1meg
.ends cmpstub

.subckt pdstub VDD VSS
Vphi phisrc VSS pwl(0 0 {fall + 10n} 0 {fall + 20n} {vdd} {fall + half + fb_late_standin} {vdd}
+ {fall + half + fb_late_standin + 1n} {phi_end_standin})
Rphi phisrc phi 1
Cphi phi VSS 1f
Rphib phib VSS 1meg
Rufqb ufqb VSS 1meg
Rdfqb dfqb VSS 1meg
Xfu VSS ffstub
.ends pdstub

.subckt ffstub VSS
Rarm arm VSS 1meg
Rarmb armb VSS 1meg
.ends ffstub
