* boost delay alone: tb from Q rising to BOOST rising, and the threshold at which D switches
Vdd vdd 0 {vdd}
Vq q 0 pwl(0 0 1u 0 1.002u {vdd} 5u {vdd} 5.002u 0)
Vover ov 0 0
Xd q ov boost boostb vdd 0 boostdly
.option method = gear trtol = 1
.control
tran 2n 6u 0 10n
let mid = @vdd[dc] / 2
meas tran tb trig v(q) val=$&mid rise=1 targ v(boost) val=$&mid rise=1
meas tran vm find v(xd.d) when v(xd.db)=$&mid fall=1
let tb_us = tb * 1e6
echo "tb_us = $&tb_us"
echo "threshold_v = $&vm"
.endc
.end
