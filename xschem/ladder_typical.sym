v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 360 60 360 {}
L 4 -60 -20 -60 360 {}
L 4 60 -20 60 360 {}
T {@symname} -55 365 0 0 0.3 0.3 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=T0 dir=inout}
L 7 80 0 60 0 {}
T {T0} 55 -5 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=T1 dir=inout}
L 7 80 20 60 20 {}
T {T1} 55 15 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=T2 dir=inout}
L 7 80 40 60 40 {}
T {T2} 55 35 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=T3 dir=inout}
L 7 80 60 60 60 {}
T {T3} 55 55 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=T4 dir=inout}
L 7 80 80 60 80 {}
T {T4} 55 75 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=T5 dir=inout}
L 7 80 100 60 100 {}
T {T5} 55 95 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=T6 dir=inout}
L 7 80 120 60 120 {}
T {T6} 55 115 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=T7 dir=inout}
L 7 80 140 60 140 {}
T {T7} 55 135 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=T8 dir=inout}
L 7 80 160 60 160 {}
T {T8} 55 155 0 1 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=T9 dir=inout}
L 7 80 180 60 180 {}
T {T9} 55 175 0 1 0.2 0.2 {}
B 5 77.5 197.5 82.5 202.5 {name=T10 dir=inout}
L 7 80 200 60 200 {}
T {T10} 55 195 0 1 0.2 0.2 {}
B 5 77.5 217.5 82.5 222.5 {name=T11 dir=inout}
L 7 80 220 60 220 {}
T {T11} 55 215 0 1 0.2 0.2 {}
B 5 77.5 237.5 82.5 242.5 {name=T12 dir=inout}
L 7 80 240 60 240 {}
T {T12} 55 235 0 1 0.2 0.2 {}
B 5 77.5 257.5 82.5 262.5 {name=T13 dir=inout}
L 7 80 260 60 260 {}
T {T13} 55 255 0 1 0.2 0.2 {}
B 5 77.5 277.5 82.5 282.5 {name=T14 dir=inout}
L 7 80 280 60 280 {}
T {T14} 55 275 0 1 0.2 0.2 {}
B 5 77.5 297.5 82.5 302.5 {name=T15 dir=inout}
L 7 80 300 60 300 {}
T {T15} 55 295 0 1 0.2 0.2 {}
B 5 77.5 317.5 82.5 322.5 {name=T16 dir=inout}
L 7 80 320 60 320 {}
T {T16} 55 315 0 1 0.2 0.2 {}
B 5 77.5 337.5 82.5 342.5 {name=B dir=inout}
L 7 80 340 60 340 {}
T {B} 55 335 0 1 0.2 0.2 {}
