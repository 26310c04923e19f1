* threshold gate from its schematic netlist, STBY held, VIN swept at tt
.lib {library} tt
.include {netlist}
.temp 27
Xgate {pins} {cell}
Vvdd vdd 0 1.8
Vvss vss 0 0
Vstby stby 0 {stby}
Vvin vin 0 0
.control
set rndseed=1
dc Vvin 0 1.8 0.025
meas dc out_low min v(out)
meas dc out_high max v(out)
let last = length(v(out)) - 1
let out_first = v(out)[0]
let out_last = v(out)[last]
print out_first out_last
quit
.endc
.end
