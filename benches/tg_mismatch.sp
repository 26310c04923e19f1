* ----------------------------------------------------------------------------
* tg_mismatch.sp  level of C21 and the replica under mismatch
* ----------------------------------------------------------------------------
* Written by mouse_ladder.measure.gates, do not edit.

VDD vdd 0 {vdd}
VIN vin 0 0
XC21     vin vdd out_c21     vdd 0 tgcomp_21
XREPLICA vin vdd out_replica vdd 0 replica

.control
dc vin 1.0 1.35 0.0001
let half = v(vdd)[0] / 2
let seam = v(out_c21) - half
let copy = v(out_replica) - half
meas dc level when seam=0 rise=1
meas dc replica when copy=0 rise=1
echo "sample level = $&level"
echo "sample replica = $&replica"
alterparam MC_MM_SWITCH=0
reset
dc vin 1.0 1.35 0.0001
let half = v(vdd)[0] / 2
let seam = v(out_c21) - half
meas dc nominal when seam=0 rise=1
echo "sample nominal = $&nominal"
quit
.endc
.end
