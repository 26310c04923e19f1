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
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
T {@symname} -55 125 0 0 0.3 0.3 {}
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
B 5 77.5 97.5 82.5 102.5 {name=B dir=inout}
L 7 80 100 60 100 {}
T {B} 55 95 0 1 0.2 0.2 {}
