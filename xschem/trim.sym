v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist trim"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 77.5 -2.5 82.5 2.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -82.5 17.5 -77.5 22.5 {name=RD dir=in sim_pinnumber=3}
B 5 77.5 17.5 82.5 22.5 {name=F0 dir=inout sim_pinnumber=4}
B 5 -82.5 37.5 -77.5 42.5 {name=F1 dir=inout sim_pinnumber=5}
B 5 77.5 37.5 82.5 42.5 {name=F2 dir=inout sim_pinnumber=6}
B 5 -82.5 57.5 -77.5 62.5 {name=F3 dir=inout sim_pinnumber=7}
B 5 77.5 57.5 82.5 62.5 {name=Q0 dir=out sim_pinnumber=8}
B 5 77.5 77.5 82.5 82.5 {name=Q1 dir=out sim_pinnumber=9}
B 5 77.5 97.5 82.5 102.5 {name=Q2 dir=out sim_pinnumber=10}
B 5 77.5 117.5 82.5 122.5 {name=Q3 dir=out sim_pinnumber=11}
L 4 -80 0 -60 0 {}
L 4 80 0 60 0 {}
L 4 -80 20 -60 20 {}
L 4 80 20 60 20 {}
L 4 -80 40 -60 40 {}
L 4 80 40 60 40 {}
L 4 -80 60 -60 60 {}
L 4 80 60 60 60 {}
L 4 80 80 60 80 {}
L 4 80 100 60 100 {}
L 4 80 120 60 120 {}
T {VDD} -55 -6 0 0 0.2 0.2 {}
T {VSS} 55 -6 0 1 0.2 0.2 {}
T {RD} -55 14 0 0 0.2 0.2 {}
T {F0} 55 14 0 1 0.2 0.2 {}
T {F1} -55 34 0 0 0.2 0.2 {}
T {F2} 55 34 0 1 0.2 0.2 {}
T {F3} -55 54 0 0 0.2 0.2 {}
T {Q0} 55 54 0 1 0.2 0.2 {}
T {Q1} 55 74 0 1 0.2 0.2 {}
T {Q2} 55 94 0 1 0.2 0.2 {}
T {Q3} 55 114 0 1 0.2 0.2 {}
T {@name} -60 -36 0 0 0.2 0.2 {}
T {trim} 0 144 0 0 0.2 0.2 {hcenter=true}
