* ----------------------------------------------------------------------------
* gth.sp  switching threshold, gain and crowbar current
* ----------------------------------------------------------------------------
* Written by mouse_ladder.measure.benches from the instance table, do not edit.

VDD   vdd  0 {vdd}
VHALF half 0 {vdd/2}
VIN   vin  0 0

* Gates, standby released
VSUPPLY_inv vdd_inv 0 {vdd}
Xinv vin 0 out_inv vdd_inv 0 gate_inv
VSUPPLY_nor2 vdd_nor2 0 {vdd}
Xnor2 vin 0 out_nor2 vdd_nor2 0 gate_nor2
VSUPPLY_nor3 vdd_nor3 0 {vdd}
Xnor3 vin 0 out_nor3 vdd_nor3 0 gate_nor3
VSUPPLY_nand2 vdd_nand2 0 {vdd}
Xnand2 vin vdd_nand2 out_nand2 vdd_nand2 0 gate_nand2
VSUPPLY_nand3 vdd_nand3 0 {vdd}
Xnand3 vin vdd_nand3 out_nand3 vdd_nand3 0 gate_nand3
VSUPPLY_nand2_lvt vdd_nand2_lvt 0 {vdd}
Xnand2_lvt vin vdd_nand2_lvt out_nand2_lvt vdd_nand2_lvt 0 gate_nand2_lvt
VSUPPLY_inv_lvt vdd_inv_lvt 0 {vdd}
Xinv_lvt vin 0 out_inv_lvt vdd_inv_lvt 0 gate_inv_lvt

* Reference devices
XREFN_inv half half 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
XREFP_inv half half vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35
XREFN_nor2 half half 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
XREFP_nor2 half half vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35
XREFN_nor3 half half 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
XREFP_nor3 half half vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.35
XREFN_nand2 half half 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XREFP_nand2 half half vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
XREFN_nand3 half half 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2
XREFP_nand3 half half vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25
XREFN_nand2_lvt half half 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XREFP_nand2_lvt half half vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.43 l=0.35
XREFN_inv_lvt half half 0 0 sky130_fd_pr__nfet_01v8 w=4.59 l=1
XREFP_inv_lvt half half vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5

.control
op
let half = v(half)
set half = "$&half"
let inv_vtn = @m.xrefn_inv.msky130_fd_pr__nfet_01v8[vth]
let inv_vtp = @m.xrefp_inv.msky130_fd_pr__pfet_01v8[vth]
echo "inv_vtn = $&inv_vtn"
echo "inv_vtp = $&inv_vtp"
let nor2_vtn = @m.xrefn_nor2.msky130_fd_pr__nfet_01v8[vth]
let nor2_vtp = @m.xrefp_nor2.msky130_fd_pr__pfet_01v8[vth]
echo "nor2_vtn = $&nor2_vtn"
echo "nor2_vtp = $&nor2_vtp"
let nor3_vtn = @m.xrefn_nor3.msky130_fd_pr__nfet_01v8[vth]
let nor3_vtp = @m.xrefp_nor3.msky130_fd_pr__pfet_01v8[vth]
echo "nor3_vtn = $&nor3_vtn"
echo "nor3_vtp = $&nor3_vtp"
let nand2_vtn = @m.xrefn_nand2.msky130_fd_pr__nfet_01v8[vth]
let nand2_vtp = @m.xrefp_nand2.msky130_fd_pr__pfet_01v8[vth]
echo "nand2_vtn = $&nand2_vtn"
echo "nand2_vtp = $&nand2_vtp"
let nand3_vtn = @m.xrefn_nand3.msky130_fd_pr__nfet_01v8[vth]
let nand3_vtp = @m.xrefp_nand3.msky130_fd_pr__pfet_01v8[vth]
echo "nand3_vtn = $&nand3_vtn"
echo "nand3_vtp = $&nand3_vtp"
let nand2_lvt_vtn = @m.xrefn_nand2_lvt.msky130_fd_pr__nfet_01v8[vth]
let nand2_lvt_vtp = @m.xrefp_nand2_lvt.msky130_fd_pr__pfet_01v8_lvt[vth]
echo "nand2_lvt_vtn = $&nand2_lvt_vtn"
echo "nand2_lvt_vtp = $&nand2_lvt_vtp"
let inv_lvt_vtn = @m.xrefn_inv_lvt.msky130_fd_pr__nfet_01v8[vth]
let inv_lvt_vtp = @m.xrefp_inv_lvt.msky130_fd_pr__pfet_01v8_lvt[vth]
echo "inv_lvt_vtn = $&inv_lvt_vtn"
echo "inv_lvt_vtp = $&inv_lvt_vtp"
dc vin 0 1.9 0.5m
let slope_inv = abs(deriv(v(out_inv)))
let current_inv = -i(vsupply_inv)
meas dc inv_vgth when v(out_inv)=$half fall=1
meas dc inv_gain find slope_inv when v(out_inv)=$half fall=1
meas dc inv_crowbar find current_inv when v(out_inv)=$half fall=1
let inv_crowbar_ua = inv_crowbar * 1e6
let slope_nor2 = abs(deriv(v(out_nor2)))
let current_nor2 = -i(vsupply_nor2)
meas dc nor2_vgth when v(out_nor2)=$half fall=1
meas dc nor2_gain find slope_nor2 when v(out_nor2)=$half fall=1
meas dc nor2_crowbar find current_nor2 when v(out_nor2)=$half fall=1
let nor2_crowbar_ua = nor2_crowbar * 1e6
let slope_nor3 = abs(deriv(v(out_nor3)))
let current_nor3 = -i(vsupply_nor3)
meas dc nor3_vgth when v(out_nor3)=$half fall=1
meas dc nor3_gain find slope_nor3 when v(out_nor3)=$half fall=1
meas dc nor3_crowbar find current_nor3 when v(out_nor3)=$half fall=1
let nor3_crowbar_ua = nor3_crowbar * 1e6
let slope_nand2 = abs(deriv(v(out_nand2)))
let current_nand2 = -i(vsupply_nand2)
meas dc nand2_vgth when v(out_nand2)=$half fall=1
meas dc nand2_gain find slope_nand2 when v(out_nand2)=$half fall=1
meas dc nand2_crowbar find current_nand2 when v(out_nand2)=$half fall=1
let nand2_crowbar_ua = nand2_crowbar * 1e6
let slope_nand3 = abs(deriv(v(out_nand3)))
let current_nand3 = -i(vsupply_nand3)
meas dc nand3_vgth when v(out_nand3)=$half fall=1
meas dc nand3_gain find slope_nand3 when v(out_nand3)=$half fall=1
meas dc nand3_crowbar find current_nand3 when v(out_nand3)=$half fall=1
let nand3_crowbar_ua = nand3_crowbar * 1e6
let slope_nand2_lvt = abs(deriv(v(out_nand2_lvt)))
let current_nand2_lvt = -i(vsupply_nand2_lvt)
meas dc nand2_lvt_vgth when v(out_nand2_lvt)=$half fall=1
meas dc nand2_lvt_gain find slope_nand2_lvt when v(out_nand2_lvt)=$half fall=1
meas dc nand2_lvt_crowbar find current_nand2_lvt when v(out_nand2_lvt)=$half fall=1
let nand2_lvt_crowbar_ua = nand2_lvt_crowbar * 1e6
let slope_inv_lvt = abs(deriv(v(out_inv_lvt)))
let current_inv_lvt = -i(vsupply_inv_lvt)
meas dc inv_lvt_vgth when v(out_inv_lvt)=$half fall=1
meas dc inv_lvt_gain find slope_inv_lvt when v(out_inv_lvt)=$half fall=1
meas dc inv_lvt_crowbar find current_inv_lvt when v(out_inv_lvt)=$half fall=1
let inv_lvt_crowbar_ua = inv_lvt_crowbar * 1e6
echo "inv_vgth = $&inv_vgth"
echo "inv_gain = $&inv_gain"
echo "inv_crowbar_ua = $&inv_crowbar_ua"
echo "nor2_vgth = $&nor2_vgth"
echo "nor2_gain = $&nor2_gain"
echo "nor2_crowbar_ua = $&nor2_crowbar_ua"
echo "nor3_vgth = $&nor3_vgth"
echo "nor3_gain = $&nor3_gain"
echo "nor3_crowbar_ua = $&nor3_crowbar_ua"
echo "nand2_vgth = $&nand2_vgth"
echo "nand2_gain = $&nand2_gain"
echo "nand2_crowbar_ua = $&nand2_crowbar_ua"
echo "nand3_vgth = $&nand3_vgth"
echo "nand3_gain = $&nand3_gain"
echo "nand3_crowbar_ua = $&nand3_crowbar_ua"
echo "nand2_lvt_vgth = $&nand2_lvt_vgth"
echo "nand2_lvt_gain = $&nand2_lvt_gain"
echo "nand2_lvt_crowbar_ua = $&nand2_lvt_crowbar_ua"
echo "inv_lvt_vgth = $&inv_lvt_vgth"
echo "inv_lvt_gain = $&inv_lvt_gain"
echo "inv_lvt_crowbar_ua = $&inv_lvt_crowbar_ua"
quit
.endc
.end
