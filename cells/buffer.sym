v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 100 0 {}
L 4 -60 80 100 0 {}
L 4 0 -80 0 -50 {}
L 4 0 50 0 80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 100 0 120 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -29 -40 -21 -40 {}
L 4 -25 -44 -25 -36 {}
L 4 -29 -20 -21 -20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout pinnumber=1}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout pinnumber=2}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in pinnumber=3}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in pinnumber=4}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out pinnumber=5}
B 5 -82.5 17.5 -77.5 22.5 {name=RANGE dir=in pinnumber=6}
B 5 -82.5 37.5 -77.5 42.5 {name=EN dir=in pinnumber=7}
T {VDD} 4 -78 0 0 0.2 0.2 {}
T {VSS} 4 66 0 0 0.2 0.2 {}
T {INP} -55 -44 0 0 0.2 0.2 {}
T {INN} -55 -24 0 0 0.2 0.2 {}
T {OUT} 120 -14 0 1 0.2 0.2 {}
T {RANGE} -55 16 0 0 0.2 0.2 {}
T {EN} -55 36 0 0 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.25 0.25 {}
T {@name} 40 -40 0 0 0.2 0.2 {}
