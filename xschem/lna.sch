v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
lna.sch   inductively degenerated cascode amplifier core
==============================================================} -400 -560 0 0 0.3 0.3 {}
T {MOS junction areas are left unset, so the PDK subcircuit estimates them from w and ng.} -400 -440 0 0 0.25 0.25 {}

C {iopin.sym} -360 -380 0 0 {name=p1 lab=in}
C {iopin.sym} -360 -350 0 0 {name=p2 lab=src}
C {iopin.sym} -360 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -360 -290 0 0 {name=p4 lab=vbias}
C {iopin.sym} -360 -260 0 0 {name=p5 lab=vdd}
C {iopin.sym} -360 -230 0 0 {name=p6 lab=vss}

T {Signal path} -400 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=360u
ng=90
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=src}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Width sets Cgs plus Miller near 600 fF for
the 6 nH gate coil, at 4.2 mA (gm/Id near 12).} -60 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2
l=0.13u
w=288u
ng=72
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Wide enough that its Vgs leaves M1 0.45 V
of drain voltage at ss_cold and 1.08 V.} -60 -310 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C1[8:0]
model=cap_cmim
w=24.3e-6
l=24.3e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -200 -30 0 0 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} -200 30 0 0 {name=l10 sig_type=std_logic lab=g1}
T {DC block, 8 pF in nine 24.3 um units:
8 ohm at 2.44 GHz, absorbed in Lg.} -300 60 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} -200 200 0 0 {name=R1
w=0.5e-6
l=38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 170 0 0 {name=l11 sig_type=std_logic lab=vbias}
C {lab_pin.sym} -200 230 0 0 {name=l12 sig_type=std_logic lab=g1}
T {Gate feed, 20 kohm: its noise costs
about 0.03 dB of noise figure.} -300 260 0 0 0.2 0.2 {}

T {No Cex: the drawn gate wiring, the fingers
and C1's bottom plate add the gate-source and
gate-ground capacitance it stood for.} 160 0 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 200 -260 0 0 {name=R2
w=0.5e-6
l=9.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -290 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -230 0 0 {name=l16 sig_type=std_logic lab=g2}
C {sg13g2_pr/cap_cmim.sym} 200 -140 0 0 {name=C3[3:0]
model=cap_cmim
w=18.22e-6
l=18.22e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -170 0 0 {name=l17 sig_type=std_logic lab=g2}
C {lab_pin.sym} 200 -110 0 0 {name=l18 sig_type=std_logic lab=vss}
T {Cascode gate at vdd through 5 kohm and
2 pF (four 18.22 um units), so supply ripple
at RF does not reach it.} 240 -230 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 800 -260 0 0 {name=R3
w=4e-6
l=2.0e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -290 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -230 0 0 {name=l20 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 800 -140 0 0 {name=C4
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 -170 0 0 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 800 -110 0 0 {name=l22 sig_type=std_logic lab=vss}
T {De-Q resistor, 150 ohm: holds the output node Q
near 1, so the gain follows rppd and the coil loss
or a detuning costs little. C4 (0.16 pF) tunes the
node with the 6.05 nH load coil, the buffer gate,
the detector coupling cap and the drawn wiring.} 840 -230 0 0 0.2 0.2 {}

T {Supply decoupling} -400 400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 500 0 0 {name=C5[8:0]
model=cap_cmim
w=26.63e-6
l=26.63e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -200 470 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 530 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 500 0 0 {name=C6[8:0]
model=cap_cmim
w=26.63e-6
l=26.63e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -100 470 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 530 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C7[8:0]
model=cap_cmim
w=26.63e-6
l=26.63e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 470 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 530 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 500 0 0 {name=C8[8:0]
model=cap_cmim
w=26.63e-6
l=26.63e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 470 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 530 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=C9[8:0]
model=cap_cmim
w=26.63e-6
l=26.63e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 470 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 530 0 0 {name=l32 sig_type=std_logic lab=damp}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=C10[8:0]
model=cap_cmim
w=26.63e-6
l=26.63e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 470 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 530 0 0 {name=l34 sig_type=std_logic lab=damp}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=C11[8:0]
model=cap_cmim
w=26.63e-6
l=26.63e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 470 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 530 0 0 {name=l36 sig_type=std_logic lab=damp}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=C12[8:0]
model=cap_cmim
w=26.63e-6
l=26.63e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 470 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 530 0 0 {name=l38 sig_type=std_logic lab=damp}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R4
w=70e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 470 0 0 {name=l39 sig_type=std_logic lab=damp}
C {lab_pin.sym} 600 530 0 0 {name=l40 sig_type=std_logic lab=vss}
T {Four 9.6 pF caps straight across the supply and four behind 2.9 ohm,
each drawn as nine 26.63 um units.
With a 1 nH, 0.5 ohm supply lead the vdd node stays below 5 ohm from
1 to 4 GHz, and the lead resonance falls near 0.6 GHz, damped by R4.} -200 570 0 0 0.2 0.2 {}
