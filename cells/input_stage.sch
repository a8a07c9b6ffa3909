v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 40 0 0 {name=p3 lab=INP}
C {ipin.sym} 0 60 0 0 {name=p4 lab=INN}
C {iopin.sym} 0 80 0 0 {name=p5 lab=IB_TAIL}
C {iopin.sym} 0 100 0 0 {name=p6 lab=IB_SHIFT}
C {opin.sym} 0 120 0 0 {name=p7 lab=FOLDP}
C {opin.sym} 0 140 0 0 {name=p8 lab=FOLDN}
T {tail mirror} 180 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M1 L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l2 lab=IB_TAIL}
C {lab_pin.sym} 220 330 0 1 {name=l3 lab=IB_TAIL}
C {lab_pin.sym} 220 300 0 1 {name=l4 lab=VDD}
T {ib_tail diode, l=4, wide for low vsg} 140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=M2 L=4 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 480 300 0 0 {name=l6 lab=IB_TAIL}
C {lab_pin.sym} 520 330 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 520 300 0 1 {name=l8 lab=VDD}
T {tail source, 16 fingers: 4x} 440 360 0 0 0.2 0.2 {}
T {steering} 780 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M7 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l10 lab=VSTEER}
C {lab_pin.sym} 820 330 0 1 {name=l11 lab=VSTEER}
C {lab_pin.sym} 820 300 0 1 {name=l12 lab=VDD}
T {threshold diode, 1 finger of the steering device} 740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=M8 L=2 W=250 nf=250 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 1080 300 0 0 {name=l14 lab=VSTEER}
C {lab_pin.sym} 1120 330 0 1 {name=l15 lab=S2}
C {lab_pin.sym} 1120 300 0 1 {name=l16 lab=TAIL}
T {250 fingers: 250x the diode, own n-well at tail so no body effect against the diode} 1040 360 0 0 0.2 0.2 {}
T {input pairs} 180 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=M11 L=2 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 180 600 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 220 630 0 1 {name=l19 lab=FOLDP}
C {lab_pin.sym} 220 600 0 1 {name=l20 lab=VDD}
T {pair 1, 320 um2 a device for flicker noise and offset, body at vdd for drain headroom at the low end} 140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 600 0 0 {name=M12 L=2 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} 480 600 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 520 630 0 1 {name=l23 lab=FOLDN}
C {lab_pin.sym} 520 600 0 1 {name=l24 lab=VDD}
T {pair 1, matches M11} 440 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=M13 L=2 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l25 lab=S2}
C {lab_pin.sym} 780 600 0 0 {name=l26 lab=SHP}
C {lab_pin.sym} 820 630 0 1 {name=l27 lab=FOLDP}
C {lab_pin.sym} 820 600 0 1 {name=l28 lab=VDD}
T {pair 2, the fingers of pair 1: sets the offset above the hand-over} 740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 600 0 0 {name=M14 L=2 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l29 lab=S2}
C {lab_pin.sym} 1080 600 0 0 {name=l30 lab=SHN}
C {lab_pin.sym} 1120 630 0 1 {name=l31 lab=FOLDN}
C {lab_pin.sym} 1120 600 0 1 {name=l32 lab=VDD}
T {pair 2, matches M13} 1040 660 0 0 0.2 0.2 {}
T {level shift} 180 820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M9 L=8 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 180 900 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 220 930 0 1 {name=l35 lab=SHP}
C {lab_pin.sym} 220 900 0 1 {name=l36 lab=SHP}
T {follower, w/l=1 for a large shift, 64 um2 for matching, body at source (isolated p-well) for gain near 1} 140 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=M10 L=8 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 480 900 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 520 930 0 1 {name=l39 lab=SHN}
C {lab_pin.sym} 520 900 0 1 {name=l40 lab=SHN}
T {follower, matches M9} 440 960 0 0 0.2 0.2 {}
T {shift mirror} 180 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M3 L=8 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l41 lab=IB_SHIFT}
C {lab_pin.sym} 180 1200 0 0 {name=l42 lab=IB_SHIFT}
C {lab_pin.sym} 220 1230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 220 1200 0 1 {name=l44 lab=VSS}
T {ib_shift diode, the sinks' finger} 140 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=M4 L=8 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l45 lab=SHP}
C {lab_pin.sym} 480 1200 0 0 {name=l46 lab=IB_SHIFT}
C {lab_pin.sym} 520 1230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 520 1200 0 1 {name=l48 lab=VSS}
T {follower sink, 1x, 64 um2: its mismatch moves the shift} 440 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M5 L=8 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l49 lab=SHN}
C {lab_pin.sym} 780 1200 0 0 {name=l50 lab=IB_SHIFT}
C {lab_pin.sym} 820 1230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l52 lab=VSS}
T {follower sink, 1x} 740 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1200 0 0 {name=M6 L=8 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l53 lab=VSTEER}
C {lab_pin.sym} 1080 1200 0 0 {name=l54 lab=IB_SHIFT}
C {lab_pin.sym} 1120 1230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1120 1200 0 1 {name=l56 lab=VSS}
T {threshold diode sink, 1x} 1040 1260 0 0 0.2 0.2 {}
