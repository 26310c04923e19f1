* ----------------------------------------------------------------------------
* gate_standby.sp  supply current of every gate in standby
* ----------------------------------------------------------------------------
* Written by mouse_ladder.measure.benches from the instance table, do not edit.

VDD   vdd  0 {vdd}
VIN   vin  0 0.625

* Gates, standby held
VSUPPLY_inv vdd_inv 0 {vdd}
Xinv vin vdd_inv out_inv vdd_inv 0 gate_inv
VSUPPLY_nor2 vdd_nor2 0 {vdd}
Xnor2 vin vdd_nor2 out_nor2 vdd_nor2 0 gate_nor2
VSUPPLY_nor3 vdd_nor3 0 {vdd}
Xnor3 vin vdd_nor3 out_nor3 vdd_nor3 0 gate_nor3
VSUPPLY_nand2 vdd_nand2 0 {vdd}
Xnand2 vin 0 out_nand2 vdd_nand2 0 gate_nand2
VSUPPLY_nand3 vdd_nand3 0 {vdd}
Xnand3 vin 0 out_nand3 vdd_nand3 0 gate_nand3
VSUPPLY_nand2_lvt vdd_nand2_lvt 0 {vdd}
Xnand2_lvt vin 0 out_nand2_lvt vdd_nand2_lvt 0 gate_nand2_lvt
VSUPPLY_inv_lvt vdd_inv_lvt 0 {vdd}
Xinv_lvt vin vdd_inv_lvt out_inv_lvt vdd_inv_lvt 0 gate_inv_lvt

.control
dc vin 0.625 1.425 5m
let current_inv = -i(vsupply_inv)
meas dc inv_idd max current_inv
meas dc inv_out_max max v(out_inv)
let inv_idd_na = inv_idd * 1e9
let current_nor2 = -i(vsupply_nor2)
meas dc nor2_idd max current_nor2
meas dc nor2_out_max max v(out_nor2)
let nor2_idd_na = nor2_idd * 1e9
let current_nor3 = -i(vsupply_nor3)
meas dc nor3_idd max current_nor3
meas dc nor3_out_max max v(out_nor3)
let nor3_idd_na = nor3_idd * 1e9
let current_nand2 = -i(vsupply_nand2)
meas dc nand2_idd max current_nand2
meas dc nand2_out_min min v(out_nand2)
let nand2_idd_na = nand2_idd * 1e9
let current_nand3 = -i(vsupply_nand3)
meas dc nand3_idd max current_nand3
meas dc nand3_out_min min v(out_nand3)
let nand3_idd_na = nand3_idd * 1e9
let current_nand2_lvt = -i(vsupply_nand2_lvt)
meas dc nand2_lvt_idd max current_nand2_lvt
meas dc nand2_lvt_out_min min v(out_nand2_lvt)
let nand2_lvt_idd_na = nand2_lvt_idd * 1e9
let current_inv_lvt = -i(vsupply_inv_lvt)
meas dc inv_lvt_idd max current_inv_lvt
meas dc inv_lvt_out_max max v(out_inv_lvt)
let inv_lvt_idd_na = inv_lvt_idd * 1e9
echo "inv_idd_na = $&inv_idd_na"
echo "inv_out_max = $&inv_out_max"
echo "nor2_idd_na = $&nor2_idd_na"
echo "nor2_out_max = $&nor2_out_max"
echo "nor3_idd_na = $&nor3_idd_na"
echo "nor3_out_max = $&nor3_out_max"
echo "nand2_idd_na = $&nand2_idd_na"
echo "nand2_out_min = $&nand2_out_min"
echo "nand3_idd_na = $&nand3_idd_na"
echo "nand3_out_min = $&nand3_out_min"
echo "nand2_lvt_idd_na = $&nand2_lvt_idd_na"
echo "nand2_lvt_out_min = $&nand2_lvt_out_min"
echo "inv_lvt_idd_na = $&inv_lvt_idd_na"
echo "inv_lvt_out_max = $&inv_lvt_out_max"
quit
.endc
.end
