* systematic input offset of the OTA input pair with matched loads
.param itail = 0.2u vcm = 0.4 rload = 1meg

Vdd vdd 0 {vdd}
Xdut d1 d2 g1 g2 s vdd diffpair_plvt_ota

* tail, matched loads and a nulling loop that drives g1 until the drains agree
Itail vdd s {itail}
Rload1 d1 0 {rload}
Rload2 d2 0 {rload}
Vcm g2 0 {vcm}
Enull g1 g2 d1 d2 1000

.control
op
let offset = (v(g1) - v(g2)) * 1000
echo "vd1_v = $&v(d1)"
echo "vs_v = $&v(s)"
echo "offset_mv = $&offset"
.endc
.end
