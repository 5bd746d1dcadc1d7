v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
detector.sch          peak detector and matched replica
============================================================} -400 -760 0 0 0.4 0.4 {}
T {MOS junction areas are left unset, so the kit subcircuit estimates them from w and ng} -400 -620 0 0 0.3 0.3 {}
T {ports} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 1 {name=p1 lab=in}
C {iopin.sym} -400 -460 0 1 {name=p2 lab=det}
C {iopin.sym} -400 -420 0 1 {name=p3 lab=rep}
C {iopin.sym} -400 -380 0 1 {name=p4 lab=ref}
C {iopin.sym} -400 -340 0 1 {name=p5 lab=vb}
C {iopin.sym} -400 -300 0 1 {name=p6 lab=en}
C {iopin.sym} -400 -260 0 1 {name=p7 lab=vdd}
C {iopin.sym} -400 -220 0 1 {name=p8 lab=vss}

T {detector follower} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C1
model=cap_cmim
w=13e-6
l=13e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 -370 0 0 {name=l2 sig_type=std_logic lab=gate_det}
T {0.26 pF, with C7 a gate divider} -120 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -400 0 0 {name=C7
model=cap_cmim
w=8.5e-6
l=8.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -200 -430 0 0 {name=l71 sig_type=std_logic lab=gate_det}
C {lab_pin.sym} -200 -370 0 0 {name=l72 sig_type=std_logic lab=vss}
T {divider to vss: the coupling ratio
drops from 0.78 to near 0.58, so that
the -25 dBm tone trips the flag at 9 to
11 dB of gain at every corner} -330 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 -400 0 0 {name=R1
w=0.5e-6
l=7e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
T {21 kohm, far above the
gate reactance at 2.44 GHz} 120 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -430 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -370 0 0 {name=l4 sig_type=std_logic lab=gate_det}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=M1
l=0.35u
w=58u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -250 0 0 {name=l6 sig_type=std_logic lab=gate_det}
C {lab_pin.sym} 220 -220 0 0 {name=l7 sig_type=std_logic lab=source_det}
C {lab_pin.sym} 220 -250 0 0 {name=l8 sig_type=std_logic lab=vss}
T {20 um2 for matching,
weak inversion at 8 uA} 240 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -150 0 0 {name=C3
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X}
T {hold cap, limits the
2.44 GHz ripple} 320 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -180 0 0 {name=l9 sig_type=std_logic lab=source_det}
C {lab_pin.sym} 300 -120 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -50 0 0 {name=M3
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {16 um2 for current
matching, 8 uA} 240 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -80 0 0 {name=l11 sig_type=std_logic lab=source_det}
C {lab_pin.sym} 180 -50 0 0 {name=l12 sig_type=std_logic lab=vb}
C {lab_pin.sym} 220 -20 0 0 {name=l13 sig_type=std_logic lab=sink_det}
C {lab_pin.sym} 220 -50 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {sink off while en
is low} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 70 0 0 {name=l15 sig_type=std_logic lab=sink_det}
C {lab_pin.sym} 180 100 0 0 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 130 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 400 -150 0 0 {name=R3
w=1e-6
l=1.3e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
T {2 kohm, sized for
settling at ss_cold} 420 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -180 0 0 {name=l19 sig_type=std_logic lab=source_det}
C {lab_pin.sym} 400 -120 0 0 {name=l20 sig_type=std_logic lab=det}
C {sg13g2_pr/cap_cmim.sym} 500 -150 0 0 {name=C5
model=cap_cmim
w=36e-6
l=37e-6
m=1
spiceprefix=X}
T {2 pF absorbs the
strobe kickback} 520 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -180 0 0 {name=l21 sig_type=std_logic lab=det}
C {lab_pin.sym} 500 -120 0 0 {name=l22 sig_type=std_logic lab=vss}

T {replica follower} 800 -560 0 0 0.3 0.3 {}
T {every device matches its twin in the detector half} 800 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -400 0 0 {name=C2
model=cap_cmim
w=13e-6
l=13e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -370 0 0 {name=l32 sig_type=std_logic lab=gate_rep}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=C8
model=cap_cmim
w=8.5e-6
l=8.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l73 sig_type=std_logic lab=gate_rep}
C {lab_pin.sym} 600 -370 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 900 -400 0 0 {name=R2
w=0.5e-6
l=7e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 -430 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -370 0 0 {name=l34 sig_type=std_logic lab=gate_rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -250 0 0 {name=M2
l=0.35u
w=58u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -250 0 0 {name=l36 sig_type=std_logic lab=gate_rep}
C {lab_pin.sym} 1020 -220 0 0 {name=l37 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1020 -250 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 -150 0 0 {name=C4
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1100 -180 0 0 {name=l39 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1100 -120 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -50 0 0 {name=M4
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 0 {name=l41 sig_type=std_logic lab=ref}
C {lab_pin.sym} 980 -50 0 0 {name=l42 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1020 -20 0 0 {name=l43 sig_type=std_logic lab=sink_rep}
C {lab_pin.sym} 1020 -50 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l45 sig_type=std_logic lab=sink_rep}
C {lab_pin.sym} 980 100 0 0 {name=l46 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 130 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1200 -150 0 0 {name=R4
w=1e-6
l=1.3e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 -180 0 0 {name=l49 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1200 -120 0 0 {name=l50 sig_type=std_logic lab=rep}
C {sg13g2_pr/cap_cmim.sym} 1300 -150 0 0 {name=C6
model=cap_cmim
w=36e-6
l=37e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1300 -180 0 0 {name=l51 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1300 -120 0 0 {name=l52 sig_type=std_logic lab=vss}

T {estimated wire load} 0 220 0 0 0.3 0.3 {}
C {capa.sym} 0 320 0 0 {name=Cw1
m=1
value=5f}
C {lab_pin.sym} 0 290 0 0 {name=l61 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 350 0 0 {name=l62 sig_type=std_logic lab=vss}
C {capa.sym} 120 320 0 0 {name=Cw2
m=1
value=5f}
C {lab_pin.sym} 120 290 0 0 {name=l63 sig_type=std_logic lab=det}
C {lab_pin.sym} 120 350 0 0 {name=l64 sig_type=std_logic lab=vss}
C {capa.sym} 240 320 0 0 {name=Cw3
m=1
value=5f}
C {lab_pin.sym} 240 290 0 0 {name=l65 sig_type=std_logic lab=rep}
C {lab_pin.sym} 240 350 0 0 {name=l66 sig_type=std_logic lab=vss}
C {capa.sym} 360 320 0 0 {name=Cw4
m=1
value=5f}
C {lab_pin.sym} 360 290 0 0 {name=l67 sig_type=std_logic lab=ref}
C {lab_pin.sym} 360 350 0 0 {name=l68 sig_type=std_logic lab=vss}
