v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist driver"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 77.5 -2.5 82.5 2.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -82.5 17.5 -77.5 22.5 {name=IIN dir=in sim_pinnumber=3}
B 5 -82.5 37.5 -77.5 42.5 {name=VIN dir=in sim_pinnumber=4}
B 5 -82.5 57.5 -77.5 62.5 {name=IBIAS dir=in sim_pinnumber=5}
B 5 -82.5 77.5 -77.5 82.5 {name=WR dir=in sim_pinnumber=6}
B 5 -82.5 97.5 -77.5 102.5 {name=EN dir=in sim_pinnumber=7}
B 5 77.5 17.5 82.5 22.5 {name=OUT dir=out sim_pinnumber=8}
L 4 -80 0 -60 0 {}
L 4 80 0 60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 80 20 60 20 {}
T {VDD} -55 -6 0 0 0.2 0.2 {}
T {VSS} 55 -6 0 1 0.2 0.2 {}
T {IIN} -55 14 0 0 0.2 0.2 {}
T {VIN} -55 34 0 0 0.2 0.2 {}
T {IBIAS} -55 54 0 0 0.2 0.2 {}
T {WR} -55 74 0 0 0.2 0.2 {}
T {EN} -55 94 0 0 0.2 0.2 {}
T {OUT} 55 14 0 1 0.2 0.2 {}
T {@name} -60 -36 0 0 0.2 0.2 {}
T {driver} 0 124 0 0 0.2 0.2 {hcenter=true}
