v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
buffer.sch   source follower into the mixer input
==============================================================} -400 -360 0 0 0.3 0.3 {}
T {MOS junction areas are left unset, so the PDK subcircuit estimates them from w and ng.} -400 -240 0 0 0.25 0.25 {}

C {iopin.sym} -360 -180 0 0 {name=p1 lab=in}
C {iopin.sym} -360 -150 0 0 {name=p2 lab=out}
C {iopin.sym} -360 -120 0 0 {name=p3 lab=vb}
C {iopin.sym} -360 -90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -360 -60 0 0 {name=p5 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1
l=0.13u
w=96u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Follower, 1.5 mA: 1/gm near 60 ohm against 330 ohm
of the 200 fF load, and a small gate load on the LNA node.} 80 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2
l=0.13u
w=128u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=vb}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Sink, 32 unit fingers of the 4 um / 0.13 um
mirror diode in the bias cell.} 80 70 0 0 0.2 0.2 {}
