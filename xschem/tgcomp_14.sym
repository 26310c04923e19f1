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
L 4 -60 60 60 60 {}
L 4 -60 -20 -60 60 {}
L 4 60 -20 60 60 {}
T {@symname} -55 65 0 0 0.3 0.3 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VIN dir=in}
L 7 -80 0 -60 0 {}
T {VIN} -55 -5 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=STBY dir=in}
L 7 -80 20 -60 20 {}
T {STBY} -55 15 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
L 7 80 0 60 0 {}
T {OUT} 55 -5 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
L 7 80 20 60 20 {}
T {VDD} 55 15 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
L 7 80 40 60 40 {}
T {VSS} 55 35 0 1 0.2 0.2 {}
