* ----------------------------------------------------------------------------
* dt_delay.sp  decision time, kick charge and energy
* ----------------------------------------------------------------------------
* Written by mouse_ladder.measure.decision, do not edit.

.param vcm=1.15
.param overdrive=0.005
VDD  vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 2n 0.1n 0.1n 4.9n 10n)
VREF ref 0 dc {vcm} ac 1
RTAP ref tap 1k
CTAP tap 0 2p
VTAP tap inn 0
VSTEP step 0 pwl(0 {vcm - overdrive} 19n {vcm - overdrive} 19.1n {vcm + overdrive} 29n {vcm + overdrive} 29.1n {vcm - overdrive})
VSHIFT inp step 0
XDUT inp inn clk out outb vdd 0 dtcomp
COUT  out  0 5f
COUTB outb 0 5f

.control
op
let half = v(vdd)/2
let settled_high = v(vdd)*0.9
let settled_low = v(vdd)*0.1
set half = "$&half"
set settled_high = "$&settled_high"
set settled_low = "$&settled_low"
alterparam vcm = 1.15
reset
set cm = 1.15
set low = -0.04
set high = 0.04
let shift = $low + 0.005
alter vshift dc = $&shift
tran 20p 16.5n
let q = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]
echo "search $cm $low $&q"
set qlow = "$&q"
let shift = $high + 0.005
alter vshift dc = $&shift
tran 20p 16.5n
let q = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]
echo "search $cm $high $&q"
set qhigh = "$&q"
if $qlow < 0 and $qhigh > 0
set step = 0
while $step < 9
let middle = ($low + $high)/2
set middle = "$&middle"
  let shift = $middle + 0.005
  alter vshift dc = $&shift
  tran 20p 16.5n
  let q = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]
  echo "search $cm $middle $&q"
  if q > 0
    set high = $middle
  else
    set low = $middle
  end
  let step = $step + 1
  set step = "$&step"
end
end
let trip = ($low + $high)/2
echo "trip $cm $&trip"
alter vshift dc = $&trip
tran 5p 42n
meas tran up_out trig v(clk) val=$half rise=3 targ v(out) val=$settled_high rise=1 td=22.0n
meas tran up_outb trig v(clk) val=$half rise=3 targ v(outb) val=$settled_low fall=1 td=22.0n
meas tran down_out trig v(clk) val=$half rise=4 targ v(out) val=$settled_low fall=1 td=32.0n
meas tran down_outb trig v(clk) val=$half rise=4 targ v(outb) val=$settled_high rise=1 td=32.0n
meas tran kick_up integ i(vtap) from=22.0n to=27.0n
meas tran kick_down integ i(vtap) from=32.0n to=37.0n
meas tran supply_up integ i(vdd) from=22.0n to=32.0n
meas tran supply_down integ i(vdd) from=32.0n to=42.0n
echo "cycle 1.15 up $&up_out $&up_outb $&kick_up $&supply_up"
echo "cycle 1.15 down $&down_out $&down_outb $&kick_down $&supply_down"
alterparam vcm = 1.275
reset
set cm = 1.275
set low = -0.04
set high = 0.04
let shift = $low + 0.005
alter vshift dc = $&shift
tran 20p 16.5n
let q = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]
echo "search $cm $low $&q"
set qlow = "$&q"
let shift = $high + 0.005
alter vshift dc = $&shift
tran 20p 16.5n
let q = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]
echo "search $cm $high $&q"
set qhigh = "$&q"
if $qlow < 0 and $qhigh > 0
set step = 0
while $step < 9
let middle = ($low + $high)/2
set middle = "$&middle"
  let shift = $middle + 0.005
  alter vshift dc = $&shift
  tran 20p 16.5n
  let q = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]
  echo "search $cm $middle $&q"
  if q > 0
    set high = $middle
  else
    set low = $middle
  end
  let step = $step + 1
  set step = "$&step"
end
end
let trip = ($low + $high)/2
echo "trip $cm $&trip"
alter vshift dc = $&trip
tran 5p 42n
meas tran up_out trig v(clk) val=$half rise=3 targ v(out) val=$settled_high rise=1 td=22.0n
meas tran up_outb trig v(clk) val=$half rise=3 targ v(outb) val=$settled_low fall=1 td=22.0n
meas tran down_out trig v(clk) val=$half rise=4 targ v(out) val=$settled_low fall=1 td=32.0n
meas tran down_outb trig v(clk) val=$half rise=4 targ v(outb) val=$settled_high rise=1 td=32.0n
meas tran kick_up integ i(vtap) from=22.0n to=27.0n
meas tran kick_down integ i(vtap) from=32.0n to=37.0n
meas tran supply_up integ i(vdd) from=22.0n to=32.0n
meas tran supply_down integ i(vdd) from=32.0n to=42.0n
echo "cycle 1.275 up $&up_out $&up_outb $&kick_up $&supply_up"
echo "cycle 1.275 down $&down_out $&down_outb $&kick_down $&supply_down"
alterparam vcm = 1.4
reset
set cm = 1.4
set low = -0.04
set high = 0.04
let shift = $low + 0.005
alter vshift dc = $&shift
tran 20p 16.5n
let q = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]
echo "search $cm $low $&q"
set qlow = "$&q"
let shift = $high + 0.005
alter vshift dc = $&shift
tran 20p 16.5n
let q = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]
echo "search $cm $high $&q"
set qhigh = "$&q"
if $qlow < 0 and $qhigh > 0
set step = 0
while $step < 9
let middle = ($low + $high)/2
set middle = "$&middle"
  let shift = $middle + 0.005
  alter vshift dc = $&shift
  tran 20p 16.5n
  let q = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]
  echo "search $cm $middle $&q"
  if q > 0
    set high = $middle
  else
    set low = $middle
  end
  let step = $step + 1
  set step = "$&step"
end
end
let trip = ($low + $high)/2
echo "trip $cm $&trip"
alter vshift dc = $&trip
tran 5p 42n
meas tran up_out trig v(clk) val=$half rise=3 targ v(out) val=$settled_high rise=1 td=22.0n
meas tran up_outb trig v(clk) val=$half rise=3 targ v(outb) val=$settled_low fall=1 td=22.0n
meas tran down_out trig v(clk) val=$half rise=4 targ v(out) val=$settled_low fall=1 td=32.0n
meas tran down_outb trig v(clk) val=$half rise=4 targ v(outb) val=$settled_high rise=1 td=32.0n
meas tran kick_up integ i(vtap) from=22.0n to=27.0n
meas tran kick_down integ i(vtap) from=32.0n to=37.0n
meas tran supply_up integ i(vdd) from=22.0n to=32.0n
meas tran supply_down integ i(vdd) from=32.0n to=42.0n
echo "cycle 1.4 up $&up_out $&up_outb $&kick_up $&supply_up"
echo "cycle 1.4 down $&down_out $&down_outb $&kick_down $&supply_down"
alterparam vcm = 1.275
reset
alter vshift dc = 0
ac lin 1 1meg 1meg
let input = imag(i(vtap)/v(inn))/(2*pi*1e6)
echo "input 1.275 $&input"
quit
.endc
.end
