* Control block of the sizing check; the circuit is bench/sizing/inv_fo4.sp's own
.control
set num_threads=1

* Measure the unit as sized
tran 1p 2.6n 0 1p
meas tran tf trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran tr trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
let tf_ps = tf * 1e12
let tr_ps = tr * 1e12
echo "point = unit tf_ps = $&tf_ps tr_ps = $&tr_ps"
destroy all

* Measure P/N 2.0 at the same band total
alterparam wn = @WN_LOW@
alterparam wp = @WP_LOW@
reset
tran 1p 2.6n 0 1p
meas tran tf trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran tr trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
let tf_ps = tf * 1e12
let tr_ps = tr * 1e12
echo "point = low tf_ps = $&tf_ps tr_ps = $&tr_ps"
.endc

.end
