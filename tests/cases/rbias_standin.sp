* stand-in for the cells of the OTA and pwm benches, with Rbias's top set by the test
* An OTA of 1 uS into 1 pF drives a 0.45 V follower, so Rbias's top (vr) regulates to Vcont,
* moved by shift_standin where Vcont lies within window_standin of at_standin. The ramp currents are kept
* positive whatever vr is, so that every ramp of the pwm bench crosses 1 V. Every inner net
* that the benches preset or read is here, under the name that the real block gives it.
.subckt pwm_core VDD VSS VCONT IBOTA OTAOUT GATE OVERRIDE ICONST PGATE IRAMP ICONV
Bota VSS OTAOUT I = 1u * (v(vcont) + {shift_standin} * (abs(v(vcont) - {at_standin}) < {window_standin} ? 1 : 0) - v(vr))
Cota OTAOUT VSS 1p
Rota OTAOUT VSS 1e12
Bvr vr VSS V = v(gate) - 0.45
Cgate GATE VSS 100f
Rbias vr VSS 1meg
Biramp VDD IRAMP I = (abs(v(vr)) + 0.1) / 1meg
Biconv VDD ICONV I = (abs(v(vr)) + 0.1) / 1meg
Rpgate PGATE VSS 1meg
Rx x VSS 1meg
Rd1 d1 VSS 1meg
Rtail tail VSS 1meg
Rpcas pcas VSS 1meg
.ends pwm_core

.subckt biasgen VDD VSS ICN ICP IOTA IFLOOR
Rota IOTA VSS 1meg
Rif IFLOOR VSS 1meg
Rnb nb VSS 1meg
Rpb pb VSS 1meg
.ends biasgen

.subckt mim_cramp T1 T2 VSS
C1 T1 VSS 20p
C2 T2 VSS 20p
.ends mim_cramp
