* stand-in for the pump bench's cells: a pump whose plain currents are ip_standin, whose boost
* multiplies each sense by (1 + 3 b), and whose VDUM moves from Vcont by a set step during
* each boosted pulse
.subckt biasgen VDD VSS ICN ICP IOTA IFLOOR
Rif IFLOOR VSS 1meg
Rota IOTA VSS 1meg
Rnb nb VSS 1meg
Rpb pb VSS 1meg
.ends biasgen

.subckt pwm_core VDD VSS VCONT IBOTA OTAOUT GATE OVERRIDE ICONST PGATE IRAMP ICONV
* Rbias's top follows Vcont, vroff_standin away from it, and 1 V away at Vcont of exactly 0.24 V
* where vfirst_standin is 1 (a false operating point that a retry from 10 uV higher leaves)
Evr vrx VSS VCONT VSS 1
Vvroff vr vrx {vroff_standin + vfirst_standin * (abs(vc - 0.24) < 1u ? 1 : 0)}
Rpgate PGATE VSS 1meg
Rgate GATE VSS 1meg
Rx x VSS 1meg
Rd1 d1 VSS 1meg
Rtail tail VSS 1meg
Rpcas pcas VSS 1meg
Rxin xin VSS 1meg
.ends pwm_core

.subckt pump VDD VSS VCONT PGATE IFLOOR UPON UPOFF DNON DNOFF BUPON BUPOFF BDNON BDNOFF
Bpump VSS VCONT I = {ip_standin} * (v(upon) / {vdd} * (1 + 3 * {bup_standin} * v(bupon) / {vdd})
+ - v(dnon) / {vdd} * (1 + 3 * {bdn_standin} * v(bdnon) / {vdd}))
Bvdum vdum VSS V = v(vcont) + {upoff_standin} * v(bupon) / {vdd} + {dnoff_standin} * v(bdnon) / {vdd}
Rnref nref VSS 1meg
.ends pump
