v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {matched_pair_test.sym} 0 0 0 0 {name=x1}
C {devices/iopin.sym} -80 0 0 1 {name=p1 lab=L0}
C {devices/iopin.sym} -80 20 0 1 {name=p2 lab=L1}
C {devices/iopin.sym} -80 40 0 1 {name=p3 lab=L2}
C {devices/iopin.sym} -80 60 0 1 {name=p4 lab=L3}
C {devices/iopin.sym} 80 0 0 0 {name=p5 lab=R0}
C {devices/iopin.sym} 80 20 0 0 {name=p6 lab=R1}
C {devices/iopin.sym} 80 40 0 0 {name=p7 lab=R2}
C {devices/iopin.sym} 80 60 0 0 {name=p8 lab=R3}
