v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
comparator.sch        StrongARM comparator with SR output latch
============================================================} -400 -460 0 0 0.4 0.4 {}
T {MOS junction areas are left unset, so the kit subcircuit estimates them from w and ng} -400 -320 0 0 0.3 0.3 {}
T {The MOS instances of the clear pulse, SR latch, latch-node buffers and twin driver were typed out by schblocks.py, which prints them again} -400 -290 0 0 0.3 0.3 {}
T {ports} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=inp}
C {iopin.sym} -400 -160 0 1 {name=p2 lab=inn}
C {iopin.sym} -400 -120 0 1 {name=p3 lab=clk}
C {iopin.sym} -400 -80 0 1 {name=p4 lab=q}
C {iopin.sym} -400 -40 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 0 0 1 {name=p6 lab=vss}

T {clock buffer} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 220 30 0 0 {name=l11 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l13 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 180 100 0 0 {name=l14 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 220 130 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l16 sig_type=std_logic lab=vss}

T {clear pulse at the start of evaluation} 400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M5
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l501 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l502 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 420 30 0 0 {name=l503 sig_type=std_logic lab=delay_1}
C {lab_pin.sym} 420 0 0 0 {name=l504 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M6
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l505 sig_type=std_logic lab=delay_1}
C {lab_pin.sym} 380 100 0 0 {name=l506 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 420 130 0 0 {name=l507 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l508 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M42
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l509 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l510 sig_type=std_logic lab=delay_1}
C {lab_pin.sym} 620 30 0 0 {name=l511 sig_type=std_logic lab=delay_2}
C {lab_pin.sym} 620 0 0 0 {name=l512 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M43
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l513 sig_type=std_logic lab=delay_2}
C {lab_pin.sym} 580 100 0 0 {name=l514 sig_type=std_logic lab=delay_1}
C {lab_pin.sym} 620 130 0 0 {name=l515 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l516 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M44
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l517 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l518 sig_type=std_logic lab=delay_2}
C {lab_pin.sym} 820 30 0 0 {name=l519 sig_type=std_logic lab=delay_a}
C {lab_pin.sym} 820 0 0 0 {name=l520 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M45
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l521 sig_type=std_logic lab=delay_a}
C {lab_pin.sym} 780 100 0 0 {name=l522 sig_type=std_logic lab=delay_2}
C {lab_pin.sym} 820 130 0 0 {name=l523 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l524 sig_type=std_logic lab=vss}
T {Three slow stages give a 0.5 to 1.1 ns pulse,
long enough for the SR latch to flip at every corner} 400 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l525 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l526 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1020 30 0 0 {name=l527 sig_type=std_logic lab=clear_mid}
C {lab_pin.sym} 1020 0 0 0 {name=l528 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M8
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l529 sig_type=std_logic lab=clear_mid}
C {lab_pin.sym} 980 100 0 0 {name=l530 sig_type=std_logic lab=delay_a}
C {lab_pin.sym} 1020 130 0 0 {name=l531 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1020 100 0 0 {name=l532 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l533 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1180 0 0 0 {name=l534 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1220 30 0 0 {name=l535 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l536 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l537 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1180 100 0 0 {name=l538 sig_type=std_logic lab=delay_a}
C {lab_pin.sym} 1220 130 0 0 {name=l539 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l540 sig_type=std_logic lab=vss}

T {StrongARM latch} 0 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=M13
l=0.25u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {latch PMOS, little
offset weight} -200 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 420 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 450 0 0 {name=l50 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 20 480 0 0 {name=l51 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 20 450 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 450 0 0 {name=M14
l=0.25u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 450 0 0 {name=l54 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 320 480 0 0 {name=l55 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 320 450 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M15
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {2 um2 latch NMOS} -200 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l57 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} -20 600 0 0 {name=l58 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 20 630 0 0 {name=l59 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 20 600 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M16
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l61 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 280 600 0 0 {name=l62 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 320 630 0 0 {name=l63 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 320 600 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M17
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {20 um2 each, L 0.5 um,
for a 1.2 mV pair offset} -200 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 720 0 0 {name=l65 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} -20 750 0 0 {name=l66 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 780 0 0 {name=l67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 750 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=M18
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l69 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 280 750 0 0 {name=l70 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 780 0 0 {name=l71 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 750 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 900 0 0 {name=M19
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {Weak tail on purpose. The slow integration
gives the input pair gain before the latch
NMOS turn on, which divides their offset
by about five.} -400 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 870 0 0 {name=l73 sig_type=std_logic lab=tail}
C {lab_pin.sym} 130 900 0 0 {name=l74 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 170 930 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 900 0 0 {name=l76 sig_type=std_logic lab=vss}

T {kickback compensation} 600 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M36
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l149 sig_type=std_logic lab=cancel}
C {lab_pin.sym} 580 800 0 0 {name=l150 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 830 0 0 {name=l151 sig_type=std_logic lab=cancel}
C {lab_pin.sym} 620 800 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M37
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l153 sig_type=std_logic lab=cancel}
C {lab_pin.sym} 780 800 0 0 {name=l154 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 830 0 0 {name=l155 sig_type=std_logic lab=cancel}
C {lab_pin.sym} 820 800 0 0 {name=l156 sig_type=std_logic lab=vss}
T {Each input device has a twin whose channel is on during
precharge and off during evaluation, so the gate charge it
returns cancels the charge the input device takes when the
tail and drains fall. The weak driver slows the release to
the pace of the current-limited tail.} 600 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=M40
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l401 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 800 0 0 {name=l402 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1020 830 0 0 {name=l403 sig_type=std_logic lab=cancel}
C {lab_pin.sym} 1020 800 0 0 {name=l404 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=M41
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l405 sig_type=std_logic lab=cancel}
C {lab_pin.sym} 980 900 0 0 {name=l406 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1020 930 0 0 {name=l407 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l408 sig_type=std_logic lab=vss}

T {precharge} 600 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=M20
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 450 0 0 {name=l78 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 620 480 0 0 {name=l79 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 620 450 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=M21
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 420 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 450 0 0 {name=l82 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 820 480 0 0 {name=l83 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 820 450 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M22
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l86 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 620 630 0 0 {name=l87 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 620 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M23
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l90 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 820 630 0 0 {name=l91 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 820 600 0 0 {name=l92 sig_type=std_logic lab=vdd}

T {latch node buffers} 0 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M24
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l302 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 20 1130 0 0 {name=l303 sig_type=std_logic lab=set}
C {lab_pin.sym} 20 1100 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M25
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l305 sig_type=std_logic lab=set}
C {lab_pin.sym} -20 1200 0 0 {name=l306 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 20 1230 0 0 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=M26
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1100 0 0 {name=l310 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 220 1130 0 0 {name=l311 sig_type=std_logic lab=reset}
C {lab_pin.sym} 220 1100 0 0 {name=l312 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M27
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l313 sig_type=std_logic lab=reset}
C {lab_pin.sym} 180 1200 0 0 {name=l314 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 220 1230 0 0 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l316 sig_type=std_logic lab=vss}
T {identical inverters keep the latch nodes equally loaded whatever the stored state} 0 1260 0 0 0.2 0.2 {}
T {SR latch, q holds through precharge} 500 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1100 0 0 {name=M28
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1100 0 0 {name=l318 sig_type=std_logic lab=reset}
C {lab_pin.sym} 520 1130 0 0 {name=l319 sig_type=std_logic lab=nor_q1}
C {lab_pin.sym} 520 1100 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=M29
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l321 sig_type=std_logic lab=nor_q1}
C {lab_pin.sym} 480 1200 0 0 {name=l322 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 520 1230 0 0 {name=l323 sig_type=std_logic lab=nor_q2}
C {lab_pin.sym} 520 1200 0 0 {name=l324 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1300 0 0 {name=M30
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 520 1270 0 0 {name=l325 sig_type=std_logic lab=nor_q2}
C {lab_pin.sym} 480 1300 0 0 {name=l326 sig_type=std_logic lab=clear}
C {lab_pin.sym} 520 1330 0 0 {name=l327 sig_type=std_logic lab=q}
C {lab_pin.sym} 520 1300 0 0 {name=l328 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1100 0 0 {name=M31
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 720 1070 0 0 {name=l329 sig_type=std_logic lab=q}
C {lab_pin.sym} 680 1100 0 0 {name=l330 sig_type=std_logic lab=reset}
C {lab_pin.sym} 720 1130 0 0 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1100 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=M32
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l333 sig_type=std_logic lab=q}
C {lab_pin.sym} 680 1200 0 0 {name=l334 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 720 1230 0 0 {name=l335 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1200 0 0 {name=l336 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=M33
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 720 1270 0 0 {name=l337 sig_type=std_logic lab=q}
C {lab_pin.sym} 680 1300 0 0 {name=l338 sig_type=std_logic lab=clear}
C {lab_pin.sym} 720 1330 0 0 {name=l339 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1300 0 0 {name=l340 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=M34
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l341 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1100 0 0 {name=l342 sig_type=std_logic lab=set}
C {lab_pin.sym} 920 1130 0 0 {name=l343 sig_type=std_logic lab=nor_qb}
C {lab_pin.sym} 920 1100 0 0 {name=l344 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=M35
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l345 sig_type=std_logic lab=nor_qb}
C {lab_pin.sym} 880 1200 0 0 {name=l346 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 1230 0 0 {name=l347 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 920 1200 0 0 {name=l348 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=M38
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 0 {name=l349 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1080 1100 0 0 {name=l350 sig_type=std_logic lab=set}
C {lab_pin.sym} 1120 1130 0 0 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1100 0 0 {name=l352 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=M39
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l353 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1080 1200 0 0 {name=l354 sig_type=std_logic lab=q}
C {lab_pin.sym} 1120 1230 0 0 {name=l355 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1200 0 0 {name=l356 sig_type=std_logic lab=vss}
T {The clear pulse empties the latch at every strobe, so a decision that never resolves reads as 0} 500 1380 0 0 0.2 0.2 {}
T {estimated wire load} 1200 340 0 0 0.3 0.3 {}
C {capa.sym} 1200 450 0 0 {name=Cw1
m=1
value=2f}
C {lab_pin.sym} 1200 420 0 0 {name=l141 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1200 480 0 0 {name=l142 sig_type=std_logic lab=vss}
C {capa.sym} 1320 450 0 0 {name=Cw2
m=1
value=2f}
C {lab_pin.sym} 1320 420 0 0 {name=l143 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1320 480 0 0 {name=l144 sig_type=std_logic lab=vss}
C {capa.sym} 1440 450 0 0 {name=Cw3
m=1
value=5f}
C {lab_pin.sym} 1440 420 0 0 {name=l145 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 1440 480 0 0 {name=l146 sig_type=std_logic lab=vss}
C {capa.sym} 1560 450 0 0 {name=Cw4
m=1
value=5f}
C {lab_pin.sym} 1560 420 0 0 {name=l147 sig_type=std_logic lab=q}
C {lab_pin.sym} 1560 480 0 0 {name=l148 sig_type=std_logic lab=vss}
