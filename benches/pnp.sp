* delta VBE of the 1:8 pnp arrays at equal emitter currents
.param iemitter = 1u

Vdd vdd 0 {vdd}
Ie1a vdd e1a {iemitter}
Ie8a vdd e8a {iemitter}
Xlarge e1a e8a 0 0 pnp_w340
Ie1b vdd e1b {iemitter}
Ie8b vdd e8b {iemitter}
Xsmall e1b e8b 0 0 pnp_w068

.control
op
let dvbe_large = (v(e1a) - v(e8a)) * 1000
let dvbe_small = (v(e1b) - v(e8b)) * 1000
echo "pnp_w340_dvbe_mv = $&dvbe_large"
echo "pnp_w068_dvbe_mv = $&dvbe_small"
echo "pnp_w340_veb_v = $&v(e1a)"
.endc
.end
