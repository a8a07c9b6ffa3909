v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {buffer.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -80 40 0 0 {name=p1 lab=ENABLE}
C {opin.sym} 120 0 0 0 {name=p2 lab=DRIVE}
C {ipin.sym} -80 -20 0 0 {name=p3 lab=FEEDBACK}
C {iopin.sym} 0 80 0 1 {name=p4 lab=GROUND}
C {ipin.sym} -80 20 0 0 {name=p5 lab=HIGH_RANGE}
C {ipin.sym} -80 -40 0 0 {name=p6 lab=SENSE}
C {iopin.sym} 0 -80 0 1 {name=p7 lab=SUPPLY}
