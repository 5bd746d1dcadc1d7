v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
bias.sch   constant-gm bias and detector reference
==============================================================} -400 -760 0 0 0.3 0.3 {}
T {MOS junction areas are left unset, so the PDK subcircuit estimates them from w and ng.} -400 -640 0 0 0.25 0.25 {}

C {iopin.sym} -360 -580 0 0 {name=p1 lab=vbias}
C {iopin.sym} -360 -550 0 0 {name=p2 lab=vbuf}
C {iopin.sym} -360 -520 0 0 {name=p3 lab=vdet}
C {iopin.sym} -360 -490 0 0 {name=p4 lab=en}
C {iopin.sym} -360 -460 0 0 {name=p5 lab=vdd}
C {iopin.sym} -360 -430 0 0 {name=p6 lab=vss}

T {Constant-gm loop} -400 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=pa}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M2
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l6 sig_type=std_logic lab=pa}
C {lab_pin.sym} 220 -270 0 1 {name=l7 sig_type=std_logic lab=pa}
C {lab_pin.sym} 220 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -190 0 1 {name=l9 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 -160 0 0 {name=l10 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 -130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=M4
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -190 0 1 {name=l13 sig_type=std_logic lab=pa}
C {lab_pin.sym} 180 -160 0 0 {name=l14 sig_type=std_logic lab=na}
C {lab_pin.sym} 220 -130 0 1 {name=l15 sig_type=std_logic lab=nr}
C {lab_pin.sym} 220 -160 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 220 -40 0 0 {name=R1
w=1e-6
l=7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 220 -70 0 0 {name=l17 sig_type=std_logic lab=nr}
C {lab_pin.sym} 220 -10 0 0 {name=l18 sig_type=std_logic lab=vss}
T {M3 is one finger of the amplifier input device, so the
loop runs it at the same current density, 47 uA. With
M4 four times wider, gm of M3 is set by R1 (1.9 kohm),
and the amplifier gm follows the same rppd as its load.} 300 -200 0 0 0.2 0.2 {}

T {Start-up} -400 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M5
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 120 0 0 {name=l20 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 150 0 1 {name=l21 sig_type=std_logic lab=st}
C {lab_pin.sym} 20 120 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M6
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 260 0 0 {name=l24 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 230 0 1 {name=l27 sig_type=std_logic lab=pa}
C {lab_pin.sym} 180 260 0 0 {name=l28 sig_type=std_logic lab=st}
C {lab_pin.sym} 220 290 0 1 {name=l29 sig_type=std_logic lab=na}
C {lab_pin.sym} 220 260 0 1 {name=l30 sig_type=std_logic lab=vss}
T {M5 pulls st up with about 0.5 uA, so M7 injects from pa into na
until the loop conducts. M6 then holds st near vss and M7 is off.
M5's gate is enb, so the pull-up is off while en is low.} 300 200 0 0 0.2 0.2 {}

T {Outputs} 1400 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M8
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -330 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l32 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1420 -270 0 1 {name=l33 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1420 -300 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -160 0 0 {name=M9
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -190 0 1 {name=l35 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1380 -160 0 0 {name=l36 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1420 -130 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -160 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -60 0 0 {name=C1a
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 -90 0 0 {name=l39 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1500 -30 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1540 -60 0 0 {name=C1b
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1540 -90 0 0 {name=l97 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1540 -30 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1580 -60 0 0 {name=C1c
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1580 -90 0 0 {name=l99 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1580 -30 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1620 -60 0 0 {name=C1d
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1620 -90 0 0 {name=l101 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1620 -30 0 0 {name=l102 sig_type=std_logic lab=vss}
T {M9 is one finger of the amplifier
input device, which mirrors it 1:90.} 1360 0 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=M10
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -330 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -300 0 0 {name=l42 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1720 -270 0 1 {name=l43 sig_type=std_logic lab=vbuf}
C {lab_pin.sym} 1720 -300 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -160 0 0 {name=M11
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -190 0 1 {name=l45 sig_type=std_logic lab=vbuf}
C {lab_pin.sym} 1680 -160 0 0 {name=l46 sig_type=std_logic lab=vbuf}
C {lab_pin.sym} 1720 -130 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -160 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 -60 0 0 {name=C2a
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 -90 0 0 {name=l49 sig_type=std_logic lab=vbuf}
C {lab_pin.sym} 1800 -30 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1840 -60 0 0 {name=C2b
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1840 -90 0 0 {name=l103 sig_type=std_logic lab=vbuf}
C {lab_pin.sym} 1840 -30 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1880 -60 0 0 {name=C2c
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1880 -90 0 0 {name=l105 sig_type=std_logic lab=vbuf}
C {lab_pin.sym} 1880 -30 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 -60 0 0 {name=C2d
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1920 -90 0 0 {name=l107 sig_type=std_logic lab=vbuf}
C {lab_pin.sym} 1920 -30 0 0 {name=l108 sig_type=std_logic lab=vss}
T {M11 is one finger of the
buffer sink, which mirrors it 1:32.} 1660 0 0 0 0.2 0.2 {}

T {Detector reference} 1400 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M12
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l52 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1420 230 0 1 {name=l53 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 200 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M13
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 170 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l56 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1620 230 0 1 {name=l57 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1620 200 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 340 0 0 {name=M14
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 310 0 1 {name=l59 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1380 340 0 0 {name=l60 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1420 370 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 340 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 340 0 0 {name=M15
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 310 0 1 {name=l63 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1580 340 0 0 {name=l64 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1620 370 0 1 {name=l65 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1620 340 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1620 460 0 0 {name=R2
w=0.5e-6
l=120e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1620 430 0 0 {name=l67 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1620 490 0 0 {name=l68 sig_type=std_logic lab=vss}
T {The detector followers need a current that does not fall at cold,
which a constant-gm loop cannot give. Here M15 holds the Vgs of M14
across R2 (63 kohm), so the current is about 4 uA and rises as Vth
does, by about 25% at ss_cold. The loop fits in 1.08 V because M14
and M15 run in weak inversion.} 1700 200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=M16
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 370 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l70 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 430 0 1 {name=l71 sig_type=std_logic lab=st2}
C {lab_pin.sym} 2020 400 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 540 0 0 {name=M17
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 510 0 1 {name=l73 sig_type=std_logic lab=st2}
C {lab_pin.sym} 1980 540 0 0 {name=l74 sig_type=std_logic lab=nx}
C {lab_pin.sym} 2020 570 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 540 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 540 0 0 {name=M18
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 510 0 1 {name=l77 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2180 540 0 0 {name=l78 sig_type=std_logic lab=st2}
C {lab_pin.sym} 2220 570 0 1 {name=l79 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2220 540 0 1 {name=l80 sig_type=std_logic lab=vss}
T {Start-up of the reference, as M5 to M7, with M16 off while en is low.} 1980 600 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=M19
l=1u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -330 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -300 0 0 {name=l82 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2020 -270 0 1 {name=l83 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 2020 -300 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -160 0 0 {name=M20
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -190 0 1 {name=l85 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1980 -160 0 0 {name=l86 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 2020 -130 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -160 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 -60 0 0 {name=C3
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 -90 0 0 {name=l89 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 2100 -30 0 0 {name=l90 sig_type=std_logic lab=vss}
T {M19 at twice M13 gives 8 uA at tt. The
detector sinks copy M20 (4 um / 4 um),
so each follower carries M19's current.} 1960 0 0 0 0.2 0.2 {}

T {Power-down} 2560 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=M21
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -330 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -300 0 0 {name=l110 sig_type=std_logic lab=en}
C {lab_pin.sym} 2620 -270 0 1 {name=l111 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2620 -300 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -160 0 0 {name=M22
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -190 0 1 {name=l113 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2580 -160 0 0 {name=l114 sig_type=std_logic lab=en}
C {lab_pin.sym} 2620 -130 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 -160 0 1 {name=l116 sig_type=std_logic lab=vss}
T {Inverter for en, minimum length. It drives
nine gates, so 1 um devices give edges near 0.1 ns.} 2540 -90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -300 0 0 {name=M23
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2920 -330 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 -300 0 0 {name=l118 sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 -270 0 1 {name=l119 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2920 -300 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -160 0 0 {name=M24
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 -190 0 1 {name=l121 sig_type=std_logic lab=na}
C {lab_pin.sym} 2880 -160 0 0 {name=l122 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2920 -130 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 -160 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -160 0 0 {name=M25
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3120 -190 0 1 {name=l125 sig_type=std_logic lab=st}
C {lab_pin.sym} 3080 -160 0 0 {name=l126 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3120 -130 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 -160 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -160 0 0 {name=M26
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3320 -190 0 1 {name=l129 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 3280 -160 0 0 {name=l130 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3320 -130 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 -160 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -160 0 0 {name=M27
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3520 -190 0 1 {name=l133 sig_type=std_logic lab=vbuf}
C {lab_pin.sym} 3480 -160 0 0 {name=l134 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3520 -130 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 -160 0 1 {name=l136 sig_type=std_logic lab=vss}
T {en low forces both loops to their zero state: M23 and
M24 take the constant-gm mirror gates to their rails,
M25 holds st low while M5 is off, and M26 and M27 take
vbias and vbuf, so M1 and the buffer sink, to vss.
Each switch is 1 um by 0.13 um: it only has to hold
leakage, and when off it adds about 1 fF and at most
nA of leakage on mirror nodes that carry 47 uA.} 2860 -90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2900 200 0 0 {name=M28
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2920 170 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 200 0 0 {name=l138 sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 230 0 1 {name=l139 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2920 200 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 340 0 0 {name=M29
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 310 0 1 {name=l141 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2880 340 0 0 {name=l142 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2920 370 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 340 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 340 0 0 {name=M30
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3120 310 0 1 {name=l145 sig_type=std_logic lab=st2}
C {lab_pin.sym} 3080 340 0 0 {name=l146 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3120 370 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 340 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 340 0 0 {name=M31
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3320 310 0 1 {name=l149 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 3280 340 0 0 {name=l150 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3320 370 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 340 0 1 {name=l152 sig_type=std_logic lab=vss}
T {The same for the Vgs/R loop: M28 and M29 take pb and
nb to their rails, M30 holds st2 low while M16 is off,
and M31 takes vdet, so the detector sinks, to vss.} 2860 410 0 0 0.2 0.2 {}
