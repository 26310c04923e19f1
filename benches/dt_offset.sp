* ----------------------------------------------------------------------------
* dt_offset.sp  input offset by bracket and bisection
* ----------------------------------------------------------------------------
* Written by mouse_ladder.measure.decision, do not edit.

.param vcm=1.275
VDD  vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 1n 0.1n 0.1n 4.9n 10n)
VCM  cm  0 {vcm}
VINP inp 0 {vcm}
VINN inn 0 dc {vcm} ac 1
XDUT inp inn clk out outb vdd 0 dtcomp
COUT  out  0 5f
COUTB outb 0 5f

.control
op
let cm = v(cm)
set cm = "$&cm"
set low = -0.3
set high = 0.3
let vp = $cm + $low/2
let vn = $cm - $low/2
alter vinp dc = $&vp
alter vinn dc = $&vn
tran 20p 5.5n
let q = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]
echo "trial $low $&q"
set qlow = "$&q"
let vp = $cm + $high/2
let vn = $cm - $high/2
alter vinp dc = $&vp
alter vinn dc = $&vn
tran 20p 5.5n
let q = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]
echo "trial $high $&q"
set qhigh = "$&q"
if $qlow < 0 and $qhigh > 0
set step = 0
while $step < 13
let middle = ($low + $high)/2
set middle = "$&middle"
  let vp = $cm + $middle/2
  let vn = $cm - $middle/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 20p 5.5n
  let q = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]
  echo "trial $middle $&q"
  if q > 0
    set high = $middle
  else
    set low = $middle
  end
  let step = $step + 1
  set step = "$&step"
end
end
alter vinp dc = $cm
alter vinn dc = $cm
tran 20p 21n
meas tran kick integ i(vinn) from=11n to=16n
meas tran supply integ i(vdd) from=11n to=21n
let kick = -kick
let supply = -supply
echo "charge $cm $&kick $&supply"
ac lin 1 1meg 1meg
let input = -imag(i(vinn)/v(inn))/(2*pi*1e6)
echo "input $cm $&input"
quit
.endc
.end
