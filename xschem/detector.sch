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
C {iopin.sym} -400 -260 0 1 {name=p7 lab=code0}
C {iopin.sym} -400 -220 0 1 {name=p8 lab=code1}
C {iopin.sym} -400 -180 0 1 {name=p9 lab=code2}
C {iopin.sym} -400 -140 0 1 {name=p10 lab=code3}
C {iopin.sym} -400 -100 0 1 {name=p11 lab=code4}
C {iopin.sym} -400 -60 0 1 {name=p12 lab=code5}
C {iopin.sym} -400 -20 0 1 {name=p13 lab=code6}
C {iopin.sym} -400 20 0 1 {name=p14 lab=vdd}
C {iopin.sym} -400 60 0 1 {name=p15 lab=vss}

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
weak inversion at 8.5 uA} 240 -320 0 0 0.2 0.2 {}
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
l=4.5u
w=3u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {about 5.5 uA at tt, the sink at
code 0. Fingers of 0.2 um as in the
DAC units, so that the ratio holds} 240 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -80 0 0 {name=l11 sig_type=std_logic lab=source_det}
C {lab_pin.sym} 180 -50 0 0 {name=l12 sig_type=std_logic lab=vb}
C {lab_pin.sym} 220 -20 0 0 {name=l13 sig_type=std_logic lab=sink_det}
C {lab_pin.sym} 220 -50 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M5
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {sink and DAC off while en is
low. It carries all 127 units at
every code, so its drop is fixed} 240 40 0 0 0.2 0.2 {}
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
T {every device matches its twin in the detector half, except M6} 800 -520 0 0 0.2 0.2 {}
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
l=4.5u
w=3u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 0 {name=l41 sig_type=std_logic lab=ref}
C {lab_pin.sym} 980 -50 0 0 {name=l42 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1020 -20 0 0 {name=l43 sig_type=std_logic lab=sink_rep}
C {lab_pin.sym} 1020 -50 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M6
l=0.13u
w=2.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {2.6 um, two thirds of M5 for about two
thirds of its current, so both sinks drop
alike and det meets rep at code 52} 1040 40 0 0 0.2 0.2 {}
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

T {trim DAC} 0 500 0 0 0.3 0.3 {}
T {Bit k steers 2^k units from vdd into the detector sink, which pulls det down.
Units, M3 and M4 take their gate from vb, so the DAC is a fixed ratio of the
mirror. The units are steered rather than switched off, so their channel charge
stays put and a code step does not kick vb, which takes several hundred ns to recover.} 0 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MI0P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l100a sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l100b sig_type=std_logic lab=code0}
C {lab_pin.sym} 20 630 0 0 {name=l100c sig_type=std_logic lab=code0_b}
C {lab_pin.sym} 20 600 0 0 {name=l100d sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MI0N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l101a sig_type=std_logic lab=code0_b}
C {lab_pin.sym} -20 700 0 0 {name=l101b sig_type=std_logic lab=code0}
C {lab_pin.sym} 20 730 0 0 {name=l101c sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l101d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=MS0
l=0.13u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 790 0 0 {name=l102a sig_type=std_logic lab=source_det}
C {lab_pin.sym} -20 820 0 0 {name=l102b sig_type=std_logic lab=code0}
C {lab_pin.sym} 20 850 0 0 {name=l102c sig_type=std_logic lab=dac0}
C {lab_pin.sym} 20 820 0 0 {name=l102d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 820 0 0 {name=MD0
l=0.13u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 790 0 0 {name=l103a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 820 0 0 {name=l103b sig_type=std_logic lab=code0_b}
C {lab_pin.sym} 220 850 0 0 {name=l103c sig_type=std_logic lab=dac0}
C {lab_pin.sym} 220 820 0 0 {name=l103d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MU0
l=37.6u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l104a sig_type=std_logic lab=dac0}
C {lab_pin.sym} -20 1000 0 0 {name=l104b sig_type=std_logic lab=vb}
C {lab_pin.sym} 20 1030 0 0 {name=l104c sig_type=std_logic lab=sink_det}
C {lab_pin.sym} 20 1000 0 0 {name=l104d sig_type=std_logic lab=vss}
T {1 unit} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MI1P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l105a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l105b sig_type=std_logic lab=code1}
C {lab_pin.sym} 420 630 0 0 {name=l105c sig_type=std_logic lab=code1_b}
C {lab_pin.sym} 420 600 0 0 {name=l105d sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MI1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l106a sig_type=std_logic lab=code1_b}
C {lab_pin.sym} 380 700 0 0 {name=l106b sig_type=std_logic lab=code1}
C {lab_pin.sym} 420 730 0 0 {name=l106c sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l106d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 820 0 0 {name=MS1
l=0.13u
w=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 790 0 0 {name=l107a sig_type=std_logic lab=source_det}
C {lab_pin.sym} 380 820 0 0 {name=l107b sig_type=std_logic lab=code1}
C {lab_pin.sym} 420 850 0 0 {name=l107c sig_type=std_logic lab=dac1}
C {lab_pin.sym} 420 820 0 0 {name=l107d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 820 0 0 {name=MD1
l=0.13u
w=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 790 0 0 {name=l108a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 820 0 0 {name=l108b sig_type=std_logic lab=code1_b}
C {lab_pin.sym} 620 850 0 0 {name=l108c sig_type=std_logic lab=dac1}
C {lab_pin.sym} 620 820 0 0 {name=l108d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MU1
l=37.6u
w=0.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l109a sig_type=std_logic lab=dac1}
C {lab_pin.sym} 380 1000 0 0 {name=l109b sig_type=std_logic lab=vb}
C {lab_pin.sym} 420 1030 0 0 {name=l109c sig_type=std_logic lab=sink_det}
C {lab_pin.sym} 420 1000 0 0 {name=l109d sig_type=std_logic lab=vss}
T {2 units} 440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MI2P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l110a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l110b sig_type=std_logic lab=code2}
C {lab_pin.sym} 820 630 0 0 {name=l110c sig_type=std_logic lab=code2_b}
C {lab_pin.sym} 820 600 0 0 {name=l110d sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MI2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l111a sig_type=std_logic lab=code2_b}
C {lab_pin.sym} 780 700 0 0 {name=l111b sig_type=std_logic lab=code2}
C {lab_pin.sym} 820 730 0 0 {name=l111c sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=l111d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 820 0 0 {name=MS2
l=0.13u
w=1u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 790 0 0 {name=l112a sig_type=std_logic lab=source_det}
C {lab_pin.sym} 780 820 0 0 {name=l112b sig_type=std_logic lab=code2}
C {lab_pin.sym} 820 850 0 0 {name=l112c sig_type=std_logic lab=dac2}
C {lab_pin.sym} 820 820 0 0 {name=l112d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 820 0 0 {name=MD2
l=0.13u
w=1u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 790 0 0 {name=l113a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 820 0 0 {name=l113b sig_type=std_logic lab=code2_b}
C {lab_pin.sym} 1020 850 0 0 {name=l113c sig_type=std_logic lab=dac2}
C {lab_pin.sym} 1020 820 0 0 {name=l113d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MU2
l=37.6u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l114a sig_type=std_logic lab=dac2}
C {lab_pin.sym} 780 1000 0 0 {name=l114b sig_type=std_logic lab=vb}
C {lab_pin.sym} 820 1030 0 0 {name=l114c sig_type=std_logic lab=sink_det}
C {lab_pin.sym} 820 1000 0 0 {name=l114d sig_type=std_logic lab=vss}
T {4 units} 840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MI3P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l115a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l115b sig_type=std_logic lab=code3}
C {lab_pin.sym} 1220 630 0 0 {name=l115c sig_type=std_logic lab=code3_b}
C {lab_pin.sym} 1220 600 0 0 {name=l115d sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MI3N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l116a sig_type=std_logic lab=code3_b}
C {lab_pin.sym} 1180 700 0 0 {name=l116b sig_type=std_logic lab=code3}
C {lab_pin.sym} 1220 730 0 0 {name=l116c sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l116d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 820 0 0 {name=MS3
l=0.13u
w=2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 790 0 0 {name=l117a sig_type=std_logic lab=source_det}
C {lab_pin.sym} 1180 820 0 0 {name=l117b sig_type=std_logic lab=code3}
C {lab_pin.sym} 1220 850 0 0 {name=l117c sig_type=std_logic lab=dac3}
C {lab_pin.sym} 1220 820 0 0 {name=l117d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 820 0 0 {name=MD3
l=0.13u
w=2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1420 790 0 0 {name=l118a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 820 0 0 {name=l118b sig_type=std_logic lab=code3_b}
C {lab_pin.sym} 1420 850 0 0 {name=l118c sig_type=std_logic lab=dac3}
C {lab_pin.sym} 1420 820 0 0 {name=l118d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MU3
l=37.6u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l119a sig_type=std_logic lab=dac3}
C {lab_pin.sym} 1180 1000 0 0 {name=l119b sig_type=std_logic lab=vb}
C {lab_pin.sym} 1220 1030 0 0 {name=l119c sig_type=std_logic lab=sink_det}
C {lab_pin.sym} 1220 1000 0 0 {name=l119d sig_type=std_logic lab=vss}
T {8 units} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MI4P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l120a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l120b sig_type=std_logic lab=code4}
C {lab_pin.sym} 1620 630 0 0 {name=l120c sig_type=std_logic lab=code4_b}
C {lab_pin.sym} 1620 600 0 0 {name=l120d sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MI4N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l121a sig_type=std_logic lab=code4_b}
C {lab_pin.sym} 1580 700 0 0 {name=l121b sig_type=std_logic lab=code4}
C {lab_pin.sym} 1620 730 0 0 {name=l121c sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 700 0 0 {name=l121d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 820 0 0 {name=MS4
l=0.13u
w=4u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1620 790 0 0 {name=l122a sig_type=std_logic lab=source_det}
C {lab_pin.sym} 1580 820 0 0 {name=l122b sig_type=std_logic lab=code4}
C {lab_pin.sym} 1620 850 0 0 {name=l122c sig_type=std_logic lab=dac4}
C {lab_pin.sym} 1620 820 0 0 {name=l122d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 820 0 0 {name=MD4
l=0.13u
w=4u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1820 790 0 0 {name=l123a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 820 0 0 {name=l123b sig_type=std_logic lab=code4_b}
C {lab_pin.sym} 1820 850 0 0 {name=l123c sig_type=std_logic lab=dac4}
C {lab_pin.sym} 1820 820 0 0 {name=l123d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MU4
l=37.6u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l124a sig_type=std_logic lab=dac4}
C {lab_pin.sym} 1580 1000 0 0 {name=l124b sig_type=std_logic lab=vb}
C {lab_pin.sym} 1620 1030 0 0 {name=l124c sig_type=std_logic lab=sink_det}
C {lab_pin.sym} 1620 1000 0 0 {name=l124d sig_type=std_logic lab=vss}
T {16 units} 1640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MI5P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l125a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l125b sig_type=std_logic lab=code5}
C {lab_pin.sym} 2020 630 0 0 {name=l125c sig_type=std_logic lab=code5_b}
C {lab_pin.sym} 2020 600 0 0 {name=l125d sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=MI5N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l126a sig_type=std_logic lab=code5_b}
C {lab_pin.sym} 1980 700 0 0 {name=l126b sig_type=std_logic lab=code5}
C {lab_pin.sym} 2020 730 0 0 {name=l126c sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 700 0 0 {name=l126d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 820 0 0 {name=MS5
l=0.13u
w=8u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2020 790 0 0 {name=l127a sig_type=std_logic lab=source_det}
C {lab_pin.sym} 1980 820 0 0 {name=l127b sig_type=std_logic lab=code5}
C {lab_pin.sym} 2020 850 0 0 {name=l127c sig_type=std_logic lab=dac5}
C {lab_pin.sym} 2020 820 0 0 {name=l127d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 820 0 0 {name=MD5
l=0.13u
w=8u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2220 790 0 0 {name=l128a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 820 0 0 {name=l128b sig_type=std_logic lab=code5_b}
C {lab_pin.sym} 2220 850 0 0 {name=l128c sig_type=std_logic lab=dac5}
C {lab_pin.sym} 2220 820 0 0 {name=l128d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MU5
l=37.6u
w=6.4u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l129a sig_type=std_logic lab=dac5}
C {lab_pin.sym} 1980 1000 0 0 {name=l129b sig_type=std_logic lab=vb}
C {lab_pin.sym} 2020 1030 0 0 {name=l129c sig_type=std_logic lab=sink_det}
C {lab_pin.sym} 2020 1000 0 0 {name=l129d sig_type=std_logic lab=vss}
T {32 units} 2040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MI6P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l130a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l130b sig_type=std_logic lab=code6}
C {lab_pin.sym} 2420 630 0 0 {name=l130c sig_type=std_logic lab=code6_b}
C {lab_pin.sym} 2420 600 0 0 {name=l130d sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MI6N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l131a sig_type=std_logic lab=code6_b}
C {lab_pin.sym} 2380 700 0 0 {name=l131b sig_type=std_logic lab=code6}
C {lab_pin.sym} 2420 730 0 0 {name=l131c sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 700 0 0 {name=l131d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 820 0 0 {name=MS6
l=0.13u
w=16u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2420 790 0 0 {name=l132a sig_type=std_logic lab=source_det}
C {lab_pin.sym} 2380 820 0 0 {name=l132b sig_type=std_logic lab=code6}
C {lab_pin.sym} 2420 850 0 0 {name=l132c sig_type=std_logic lab=dac6}
C {lab_pin.sym} 2420 820 0 0 {name=l132d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 820 0 0 {name=MD6
l=0.13u
w=16u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2620 790 0 0 {name=l133a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 820 0 0 {name=l133b sig_type=std_logic lab=code6_b}
C {lab_pin.sym} 2620 850 0 0 {name=l133c sig_type=std_logic lab=dac6}
C {lab_pin.sym} 2620 820 0 0 {name=l133d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=MU6
l=37.6u
w=12.8u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l134a sig_type=std_logic lab=dac6}
C {lab_pin.sym} 2380 1000 0 0 {name=l134b sig_type=std_logic lab=vb}
C {lab_pin.sym} 2420 1030 0 0 {name=l134c sig_type=std_logic lab=sink_det}
C {lab_pin.sym} 2420 1000 0 0 {name=l134d sig_type=std_logic lab=vss}
T {64 units} 2440 1040 0 0 0.2 0.2 {}
T {Steering switches are 0.25 um wide per unit
in fingers of 0.25 um, so every leg sees the
same drop and its units the same Vds} 40 1120 0 0 0.2 0.2 {}
T {Unit finger 0.2 um / 37.6 um, 7.5 um2 (1.4 mV of Vth
sigma). Each leg is one device of 2^k such fingers, whose
mismatch draw carries the leg's whole area.
127 units span 2.3 times M3's current at tt (2.2 at
ff_cold), so codes 1 and 126 reach +-9.4 mV at -40 C
while the largest step, at code 0, stays near 0.34 mV
at 85 C. Six bits could not give both} 40 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 820 0 0 {name=MSR
l=0.13u
w=13u
ng=52
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2920 790 0 0 {name=l135a sig_type=std_logic lab=ref}
C {lab_pin.sym} 2880 820 0 0 {name=l135b sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 850 0 0 {name=l135c sig_type=std_logic lab=fix_rep}
C {lab_pin.sym} 2920 820 0 0 {name=l135d sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1000 0 0 {name=MR
l=37.6u
w=10.4u
ng=52
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2920 970 0 0 {name=l136a sig_type=std_logic lab=fix_rep}
C {lab_pin.sym} 2880 1000 0 0 {name=l136b sig_type=std_logic lab=vb}
C {lab_pin.sym} 2920 1030 0 0 {name=l136c sig_type=std_logic lab=sink_rep}
C {lab_pin.sym} 2920 1000 0 0 {name=l136d sig_type=std_logic lab=vss}
T {fixed leg of 52 units beside the replica sink,
so the pair balances at code 52 (0110100), near
the centre of the span in log terms, where codes
1 and 126 reach equal distances at ff_cold} 2940 1040 0 0 0.2 0.2 {}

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
C {capa.sym} 480 320 0 0 {name=Cw5
m=1
value=3f}
C {lab_pin.sym} 480 290 0 0 {name=lw69 sig_type=std_logic lab=code0}
C {lab_pin.sym} 480 350 0 0 {name=lw70 sig_type=std_logic lab=vss}
C {capa.sym} 600 320 0 0 {name=Cw6
m=1
value=3f}
C {lab_pin.sym} 600 290 0 0 {name=lw71 sig_type=std_logic lab=code1}
C {lab_pin.sym} 600 350 0 0 {name=lw72 sig_type=std_logic lab=vss}
C {capa.sym} 720 320 0 0 {name=Cw7
m=1
value=3f}
C {lab_pin.sym} 720 290 0 0 {name=lw73 sig_type=std_logic lab=code2}
C {lab_pin.sym} 720 350 0 0 {name=lw74 sig_type=std_logic lab=vss}
C {capa.sym} 840 320 0 0 {name=Cw8
m=1
value=3f}
C {lab_pin.sym} 840 290 0 0 {name=lw75 sig_type=std_logic lab=code3}
C {lab_pin.sym} 840 350 0 0 {name=lw76 sig_type=std_logic lab=vss}
C {capa.sym} 960 320 0 0 {name=Cw9
m=1
value=3f}
C {lab_pin.sym} 960 290 0 0 {name=lw77 sig_type=std_logic lab=code4}
C {lab_pin.sym} 960 350 0 0 {name=lw78 sig_type=std_logic lab=vss}
C {capa.sym} 1080 320 0 0 {name=Cw10
m=1
value=3f}
C {lab_pin.sym} 1080 290 0 0 {name=lw79 sig_type=std_logic lab=code5}
C {lab_pin.sym} 1080 350 0 0 {name=lw80 sig_type=std_logic lab=vss}
C {capa.sym} 1200 320 0 0 {name=Cw11
m=1
value=3f}
C {lab_pin.sym} 1200 290 0 0 {name=lw81 sig_type=std_logic lab=code6}
C {lab_pin.sym} 1200 350 0 0 {name=lw82 sig_type=std_logic lab=vss}
