v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by gen_limiter.py beside this file. Edit the script, not this sheet.} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VRAIL}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=ILIM}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=VT}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=EN}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=TRIM0}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=TRIM1}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=TRIM2}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=TRIM3}
T {BIAS AND ENABLE} -100 -150 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB l=4u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ILIM}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VRAIL}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ILIM}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VRAIL}
T {4 units of 1/4, sources ILIM (I_ref/5 to I_ref/7) into the reference's MNL} 90 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPT l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l5 lab=CS}
C {lab_pin.sym} 1020 -30 0 1 {name=l6 lab=VRAIL}
C {lab_pin.sym} 980 0 0 0 {name=l7 lab=ILIM}
C {lab_pin.sym} 1020 0 0 1 {name=l8 lab=VRAIL}
T {1/2, quiescent tail of ILIM/2; CC keeps the 10 nF margin at this gm} 1090 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MEB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l9 lab=ILIM}
C {lab_pin.sym} 2020 -30 0 1 {name=l10 lab=VRAIL}
C {lab_pin.sym} 1980 0 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 2020 0 0 1 {name=l12 lab=VRAIL}
T {holds the tail off until reference good} 2090 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MEZ l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l13 lab=Z}
C {lab_pin.sym} 3020 -30 0 1 {name=l14 lab=VRAIL}
C {lab_pin.sym} 2980 0 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 3020 0 0 1 {name=l16 lab=VRAIL}
T {holds the adaptive tail off until reference good} 3090 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MIP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=ENB}
C {lab_pin.sym} 20 190 0 1 {name=l18 lab=VRAIL}
C {lab_pin.sym} -20 220 0 0 {name=l19 lab=EN}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=VRAIL}
T {ENB is the rail until reference good} 90 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=MIN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l21 lab=ENB}
C {lab_pin.sym} 1020 250 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 980 220 0 0 {name=l23 lab=EN}
C {lab_pin.sym} 1020 220 0 1 {name=l24 lab=VSS}
T {inverter pull-down, no static current} 1090 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 220 0 0 {name=MGD l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 190 0 1 {name=l25 lab=G}
C {lab_pin.sym} 2020 250 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1980 220 0 0 {name=l27 lab=ENB}
C {lab_pin.sym} 2020 220 0 1 {name=l28 lab=VSS}
T {holds the clamp gate low until reference good, against CC's share of the rising rail} 2090 200 0 0 0.25 0.25 {}
T {INPUT PAIR} -100 470 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=M1 l=4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l29 lab=N1}
C {lab_pin.sym} 20 590 0 1 {name=l30 lab=CS}
C {lab_pin.sym} -20 620 0 0 {name=l31 lab=VP}
C {lab_pin.sym} 20 620 0 1 {name=l32 lab=VRAIL}
T {tap side, two units of 2/4 against M2 and M3} 90 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 620 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 650 0 1 {name=l33 lab=G}
C {lab_pin.sym} 1020 590 0 1 {name=l34 lab=CS}
C {lab_pin.sym} 980 620 0 0 {name=l35 lab=VT}
C {lab_pin.sym} 1020 620 0 1 {name=l36 lab=VRAIL}
T {one unit, drives the clamp gate; body at the rail lifts CS and so the swing of G} 1090 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 620 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 650 0 1 {name=l37 lab=Y}
C {lab_pin.sym} 2020 590 0 1 {name=l38 lab=CS}
C {lab_pin.sym} 1980 620 0 0 {name=l39 lab=VT}
C {lab_pin.sym} 2020 620 0 1 {name=l40 lab=VRAIL}
T {one unit, replica of M2 for the adaptive tail} 2090 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 620 0 0 {name=MN1 l=16u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 590 0 1 {name=l41 lab=N1}
C {lab_pin.sym} 3020 650 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 2980 620 0 0 {name=l43 lab=N1}
C {lab_pin.sym} 3020 620 0 1 {name=l44 lab=VSS}
T {load diode, two units of 2/16} 3090 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MN2 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l45 lab=G}
C {lab_pin.sym} 20 870 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} -20 840 0 0 {name=l47 lab=N1}
C {lab_pin.sym} 20 840 0 1 {name=l48 lab=VSS}
T {one unit, sinks half of M1, so no pull-down before EN} 90 820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 840 0 0 {name=MN3 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 810 0 1 {name=l49 lab=Y}
C {lab_pin.sym} 1020 870 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 980 840 0 0 {name=l51 lab=N1}
C {lab_pin.sym} 1020 840 0 1 {name=l52 lab=VSS}
T {one unit, Y takes M3 less half of M1} 1090 820 0 0 0.25 0.25 {}
T {ADAPTIVE TAIL} -100 1090 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1240 0 0 {name=MN4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=l53 lab=Y}
C {lab_pin.sym} 20 1270 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} -20 1240 0 0 {name=l55 lab=Y}
C {lab_pin.sym} 20 1240 0 1 {name=l56 lab=VSS}
T {takes the excess of M3 once the rail is above the knee} 90 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1240 0 0 {name=MN5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1210 0 1 {name=l57 lab=Z}
C {lab_pin.sym} 1020 1270 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 980 1240 0 0 {name=l59 lab=Y}
C {lab_pin.sym} 1020 1240 0 1 {name=l60 lab=VSS}
T {copies MN4, narrow because MPA multiplies its leakage, short so that Y charges in microseconds} 1090 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1240 0 0 {name=MPZ l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=l61 lab=Z}
C {lab_pin.sym} 2020 1210 0 1 {name=l62 lab=VRAIL}
C {lab_pin.sym} 1980 1240 0 0 {name=l63 lab=Z}
C {lab_pin.sym} 2020 1240 0 1 {name=l64 lab=VRAIL}
T {one MPA unit, short for a small Z capacitance} 2090 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1240 0 0 {name=MPA l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1270 0 1 {name=l65 lab=CS}
C {lab_pin.sym} 3020 1210 0 1 {name=l66 lab=VRAIL}
C {lab_pin.sym} 2980 1240 0 0 {name=l67 lab=Z}
C {lab_pin.sym} 3020 1240 0 1 {name=l68 lab=VRAIL}
T {4 units, the tail grows with the error} 3090 1220 0 0 0.25 0.25 {}
T {CLAMP} -100 1710 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1860 0 0 {name=MC l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l69 lab=VRAIL}
C {lab_pin.sym} 20 1890 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} -20 1860 0 0 {name=l71 lab=G}
C {lab_pin.sym} 20 1860 0 1 {name=l72 lab=VSS}
T {short and wide, so that CC alone takes 55 uA below 1.3 V from a 1.0 V start at slow_cold} 90 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1860 0 0 {name=CC model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1830 0 0 {name=l73 lab=VRAIL}
C {lab_pin.sym} 1000 1890 0 0 {name=l74 lab=G}
T {5.40 pF, over 20 clamp gates, zero of the loop and fast rises to G} 1040 1840 0 0 0.25 0.25 {}
T {DIVIDER} -100 2110 0 0 0.5 0.5 {}
C {sg13g2_pr/rhigh.sym} 0 2260 0 0 {name=RTOP w=0.5e-6 l=59.552e-6 model=rhigh body=VSS spiceprefix=X b=79 m=1}
C {lab_pin.sym} 0 2230 0 0 {name=l75 lab=VRAIL}
C {lab_pin.sym} 0 2290 0 0 {name=l76 lab=T0}
T {fills the string to the code 0 tap} 40 2240 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 2260 0 0 {name=RS1 w=0.5e-6 l=52.405e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1000 2230 0 0 {name=l77 lab=T0}
C {lab_pin.sym} 1000 2290 0 0 {name=l78 lab=T1}
T {one trim step, 3.4% of the tap ratio} 1040 2240 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2000 2260 0 0 {name=RS2 w=0.5e-6 l=50.670e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 2000 2230 0 0 {name=l79 lab=T1}
C {lab_pin.sym} 2000 2290 0 0 {name=l80 lab=T2}
T {one trim step, 3.4% of the tap ratio} 2040 2240 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3000 2260 0 0 {name=RS3 w=0.5e-6 l=48.991e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 3000 2230 0 0 {name=l81 lab=T2}
C {lab_pin.sym} 3000 2290 0 0 {name=l82 lab=T3}
T {one trim step, 3.4% of the tap ratio} 3040 2240 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 2480 0 0 {name=RS4 w=0.5e-6 l=47.367e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 0 2450 0 0 {name=l83 lab=T3}
C {lab_pin.sym} 0 2510 0 0 {name=l84 lab=T4}
T {one trim step, 3.4% of the tap ratio} 40 2460 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 2480 0 0 {name=RS5 w=0.5e-6 l=45.797e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1000 2450 0 0 {name=l85 lab=T4}
C {lab_pin.sym} 1000 2510 0 0 {name=l86 lab=T5}
T {one trim step, 3.4% of the tap ratio} 1040 2460 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2000 2480 0 0 {name=RS6 w=0.5e-6 l=89.234e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2450 0 0 {name=l87 lab=T5}
C {lab_pin.sym} 2000 2510 0 0 {name=l88 lab=T6}
T {one trim step, 3.4% of the tap ratio} 2040 2460 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3000 2480 0 0 {name=RS7 w=0.5e-6 l=86.297e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 2450 0 0 {name=l89 lab=T6}
C {lab_pin.sym} 3000 2510 0 0 {name=l90 lab=T7}
T {one trim step, 3.4% of the tap ratio} 3040 2460 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 2700 0 0 {name=RS8 w=0.5e-6 l=83.456e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2670 0 0 {name=l91 lab=T7}
C {lab_pin.sym} 0 2730 0 0 {name=l92 lab=T8}
T {one trim step, 3.4% of the tap ratio} 40 2680 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 2700 0 0 {name=RS9 w=0.5e-6 l=80.709e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2670 0 0 {name=l93 lab=T8}
C {lab_pin.sym} 1000 2730 0 0 {name=l94 lab=T9}
T {one trim step, 3.4% of the tap ratio} 1040 2680 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2000 2700 0 0 {name=RS10 w=0.5e-6 l=78.052e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2670 0 0 {name=l95 lab=T9}
C {lab_pin.sym} 2000 2730 0 0 {name=l96 lab=T10}
T {one trim step, 3.4% of the tap ratio} 2040 2680 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3000 2700 0 0 {name=RS11 w=0.5e-6 l=75.482e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 2670 0 0 {name=l97 lab=T10}
C {lab_pin.sym} 3000 2730 0 0 {name=l98 lab=T11}
T {one trim step, 3.4% of the tap ratio} 3040 2680 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 2920 0 0 {name=RS12 w=0.5e-6 l=72.997e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2890 0 0 {name=l99 lab=T11}
C {lab_pin.sym} 0 2950 0 0 {name=l100 lab=T12}
T {one trim step, 3.4% of the tap ratio} 40 2900 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 2920 0 0 {name=RS13 w=0.5e-6 l=70.594e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2890 0 0 {name=l101 lab=T12}
C {lab_pin.sym} 1000 2950 0 0 {name=l102 lab=T13}
T {one trim step, 3.4% of the tap ratio} 1040 2900 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2000 2920 0 0 {name=RS14 w=0.5e-6 l=68.270e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2890 0 0 {name=l103 lab=T13}
C {lab_pin.sym} 2000 2950 0 0 {name=l104 lab=T14}
T {one trim step, 3.4% of the tap ratio} 2040 2900 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3000 2920 0 0 {name=RS15 w=0.5e-6 l=66.022e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 2890 0 0 {name=l105 lab=T14}
C {lab_pin.sym} 3000 2950 0 0 {name=l106 lab=T15}
T {one trim step, 3.4% of the tap ratio} 3040 2900 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 3140 0 0 {name=RBOT w=0.5e-6 l=60.108e-6 model=rhigh body=VSS spiceprefix=X b=31 m=1}
C {lab_pin.sym} 0 3110 0 0 {name=l107 lab=T15}
C {lab_pin.sym} 0 3170 0 0 {name=l108 lab=VSS}
T {bottom of the string, sets the code 15 tap} 40 3120 0 0 0.25 0.25 {}
T {TRIM DECODE} -100 3390 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3540 0 0 {name=MTN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3510 0 1 {name=l109 lab=TRIMB0}
C {lab_pin.sym} 20 3570 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} -20 3540 0 0 {name=l111 lab=TRIM0}
C {lab_pin.sym} 20 3540 0 1 {name=l112 lab=VSS}
T {static inverter, minimum size} 90 3520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3540 0 0 {name=MTP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3570 0 1 {name=l113 lab=TRIMB0}
C {lab_pin.sym} 1020 3510 0 1 {name=l114 lab=VRAIL}
C {lab_pin.sym} 980 3540 0 0 {name=l115 lab=TRIM0}
C {lab_pin.sym} 1020 3540 0 1 {name=l116 lab=VRAIL}
T {static inverter, minimum size} 1090 3520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3540 0 0 {name=MTN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3510 0 1 {name=l117 lab=TRIMB1}
C {lab_pin.sym} 2020 3570 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1980 3540 0 0 {name=l119 lab=TRIM1}
C {lab_pin.sym} 2020 3540 0 1 {name=l120 lab=VSS}
T {static inverter, minimum size} 2090 3520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 3540 0 0 {name=MTP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 3570 0 1 {name=l121 lab=TRIMB1}
C {lab_pin.sym} 3020 3510 0 1 {name=l122 lab=VRAIL}
C {lab_pin.sym} 2980 3540 0 0 {name=l123 lab=TRIM1}
C {lab_pin.sym} 3020 3540 0 1 {name=l124 lab=VRAIL}
T {static inverter, minimum size} 3090 3520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3760 0 0 {name=MTN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3730 0 1 {name=l125 lab=TRIMB2}
C {lab_pin.sym} 20 3790 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} -20 3760 0 0 {name=l127 lab=TRIM2}
C {lab_pin.sym} 20 3760 0 1 {name=l128 lab=VSS}
T {static inverter, minimum size} 90 3740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3760 0 0 {name=MTP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3790 0 1 {name=l129 lab=TRIMB2}
C {lab_pin.sym} 1020 3730 0 1 {name=l130 lab=VRAIL}
C {lab_pin.sym} 980 3760 0 0 {name=l131 lab=TRIM2}
C {lab_pin.sym} 1020 3760 0 1 {name=l132 lab=VRAIL}
T {static inverter, minimum size} 1090 3740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3760 0 0 {name=MTN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3730 0 1 {name=l133 lab=TRIMB3}
C {lab_pin.sym} 2020 3790 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1980 3760 0 0 {name=l135 lab=TRIM3}
C {lab_pin.sym} 2020 3760 0 1 {name=l136 lab=VSS}
T {static inverter, minimum size} 2090 3740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 3760 0 0 {name=MTP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 3790 0 1 {name=l137 lab=TRIMB3}
C {lab_pin.sym} 3020 3730 0 1 {name=l138 lab=VRAIL}
C {lab_pin.sym} 2980 3760 0 0 {name=l139 lab=TRIM3}
C {lab_pin.sym} 3020 3760 0 1 {name=l140 lab=VRAIL}
T {static inverter, minimum size} 3090 3740 0 0 0.25 0.25 {}
T {TAP SELECT} -100 4230 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4380 0 0 {name=MX0_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4350 0 1 {name=l141 lab=T0}
C {lab_pin.sym} 20 4410 0 1 {name=l142 lab=S0_0}
C {lab_pin.sym} -20 4380 0 0 {name=l143 lab=TRIMB0}
C {lab_pin.sym} 20 4380 0 1 {name=l144 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 90 4360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4380 0 0 {name=MX0_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4350 0 1 {name=l145 lab=T1}
C {lab_pin.sym} 1020 4410 0 1 {name=l146 lab=S0_0}
C {lab_pin.sym} 980 4380 0 0 {name=l147 lab=TRIM0}
C {lab_pin.sym} 1020 4380 0 1 {name=l148 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 1090 4360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4380 0 0 {name=MX0_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4350 0 1 {name=l149 lab=T2}
C {lab_pin.sym} 2020 4410 0 1 {name=l150 lab=S0_1}
C {lab_pin.sym} 1980 4380 0 0 {name=l151 lab=TRIMB0}
C {lab_pin.sym} 2020 4380 0 1 {name=l152 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 2090 4360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 4380 0 0 {name=MX0_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 4350 0 1 {name=l153 lab=T3}
C {lab_pin.sym} 3020 4410 0 1 {name=l154 lab=S0_1}
C {lab_pin.sym} 2980 4380 0 0 {name=l155 lab=TRIM0}
C {lab_pin.sym} 3020 4380 0 1 {name=l156 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 3090 4360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4600 0 0 {name=MX0_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4570 0 1 {name=l157 lab=T4}
C {lab_pin.sym} 20 4630 0 1 {name=l158 lab=S0_2}
C {lab_pin.sym} -20 4600 0 0 {name=l159 lab=TRIMB0}
C {lab_pin.sym} 20 4600 0 1 {name=l160 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 90 4580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4600 0 0 {name=MX0_5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4570 0 1 {name=l161 lab=T5}
C {lab_pin.sym} 1020 4630 0 1 {name=l162 lab=S0_2}
C {lab_pin.sym} 980 4600 0 0 {name=l163 lab=TRIM0}
C {lab_pin.sym} 1020 4600 0 1 {name=l164 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 1090 4580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4600 0 0 {name=MX0_6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4570 0 1 {name=l165 lab=T6}
C {lab_pin.sym} 2020 4630 0 1 {name=l166 lab=S0_3}
C {lab_pin.sym} 1980 4600 0 0 {name=l167 lab=TRIMB0}
C {lab_pin.sym} 2020 4600 0 1 {name=l168 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 2090 4580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 4600 0 0 {name=MX0_7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 4570 0 1 {name=l169 lab=T7}
C {lab_pin.sym} 3020 4630 0 1 {name=l170 lab=S0_3}
C {lab_pin.sym} 2980 4600 0 0 {name=l171 lab=TRIM0}
C {lab_pin.sym} 3020 4600 0 1 {name=l172 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 3090 4580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4820 0 0 {name=MX0_8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4790 0 1 {name=l173 lab=T8}
C {lab_pin.sym} 20 4850 0 1 {name=l174 lab=S0_4}
C {lab_pin.sym} -20 4820 0 0 {name=l175 lab=TRIMB0}
C {lab_pin.sym} 20 4820 0 1 {name=l176 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 90 4800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4820 0 0 {name=MX0_9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4790 0 1 {name=l177 lab=T9}
C {lab_pin.sym} 1020 4850 0 1 {name=l178 lab=S0_4}
C {lab_pin.sym} 980 4820 0 0 {name=l179 lab=TRIM0}
C {lab_pin.sym} 1020 4820 0 1 {name=l180 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 1090 4800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4820 0 0 {name=MX0_10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4790 0 1 {name=l181 lab=T10}
C {lab_pin.sym} 2020 4850 0 1 {name=l182 lab=S0_5}
C {lab_pin.sym} 1980 4820 0 0 {name=l183 lab=TRIMB0}
C {lab_pin.sym} 2020 4820 0 1 {name=l184 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 2090 4800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 4820 0 0 {name=MX0_11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 4790 0 1 {name=l185 lab=T11}
C {lab_pin.sym} 3020 4850 0 1 {name=l186 lab=S0_5}
C {lab_pin.sym} 2980 4820 0 0 {name=l187 lab=TRIM0}
C {lab_pin.sym} 3020 4820 0 1 {name=l188 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 3090 4800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5040 0 0 {name=MX0_12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5010 0 1 {name=l189 lab=T12}
C {lab_pin.sym} 20 5070 0 1 {name=l190 lab=S0_6}
C {lab_pin.sym} -20 5040 0 0 {name=l191 lab=TRIMB0}
C {lab_pin.sym} 20 5040 0 1 {name=l192 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 90 5020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 5040 0 0 {name=MX0_13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 5010 0 1 {name=l193 lab=T13}
C {lab_pin.sym} 1020 5070 0 1 {name=l194 lab=S0_6}
C {lab_pin.sym} 980 5040 0 0 {name=l195 lab=TRIM0}
C {lab_pin.sym} 1020 5040 0 1 {name=l196 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 1090 5020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 5040 0 0 {name=MX0_14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 5010 0 1 {name=l197 lab=T14}
C {lab_pin.sym} 2020 5070 0 1 {name=l198 lab=S0_7}
C {lab_pin.sym} 1980 5040 0 0 {name=l199 lab=TRIMB0}
C {lab_pin.sym} 2020 5040 0 1 {name=l200 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 2090 5020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 5040 0 0 {name=MX0_15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 5010 0 1 {name=l201 lab=T15}
C {lab_pin.sym} 3020 5070 0 1 {name=l202 lab=S0_7}
C {lab_pin.sym} 2980 5040 0 0 {name=l203 lab=TRIM0}
C {lab_pin.sym} 3020 5040 0 1 {name=l204 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 3090 5020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5260 0 0 {name=MX1_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5230 0 1 {name=l205 lab=S0_0}
C {lab_pin.sym} 20 5290 0 1 {name=l206 lab=S1_0}
C {lab_pin.sym} -20 5260 0 0 {name=l207 lab=TRIMB1}
C {lab_pin.sym} 20 5260 0 1 {name=l208 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 90 5240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 5260 0 0 {name=MX1_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 5230 0 1 {name=l209 lab=S0_1}
C {lab_pin.sym} 1020 5290 0 1 {name=l210 lab=S1_0}
C {lab_pin.sym} 980 5260 0 0 {name=l211 lab=TRIM1}
C {lab_pin.sym} 1020 5260 0 1 {name=l212 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 1090 5240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 5260 0 0 {name=MX1_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 5230 0 1 {name=l213 lab=S0_2}
C {lab_pin.sym} 2020 5290 0 1 {name=l214 lab=S1_1}
C {lab_pin.sym} 1980 5260 0 0 {name=l215 lab=TRIMB1}
C {lab_pin.sym} 2020 5260 0 1 {name=l216 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 2090 5240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 5260 0 0 {name=MX1_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 5230 0 1 {name=l217 lab=S0_3}
C {lab_pin.sym} 3020 5290 0 1 {name=l218 lab=S1_1}
C {lab_pin.sym} 2980 5260 0 0 {name=l219 lab=TRIM1}
C {lab_pin.sym} 3020 5260 0 1 {name=l220 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 3090 5240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5480 0 0 {name=MX1_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5450 0 1 {name=l221 lab=S0_4}
C {lab_pin.sym} 20 5510 0 1 {name=l222 lab=S1_2}
C {lab_pin.sym} -20 5480 0 0 {name=l223 lab=TRIMB1}
C {lab_pin.sym} 20 5480 0 1 {name=l224 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 90 5460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 5480 0 0 {name=MX1_5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 5450 0 1 {name=l225 lab=S0_5}
C {lab_pin.sym} 1020 5510 0 1 {name=l226 lab=S1_2}
C {lab_pin.sym} 980 5480 0 0 {name=l227 lab=TRIM1}
C {lab_pin.sym} 1020 5480 0 1 {name=l228 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 1090 5460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 5480 0 0 {name=MX1_6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 5450 0 1 {name=l229 lab=S0_6}
C {lab_pin.sym} 2020 5510 0 1 {name=l230 lab=S1_3}
C {lab_pin.sym} 1980 5480 0 0 {name=l231 lab=TRIMB1}
C {lab_pin.sym} 2020 5480 0 1 {name=l232 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 2090 5460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 5480 0 0 {name=MX1_7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 5450 0 1 {name=l233 lab=S0_7}
C {lab_pin.sym} 3020 5510 0 1 {name=l234 lab=S1_3}
C {lab_pin.sym} 2980 5480 0 0 {name=l235 lab=TRIM1}
C {lab_pin.sym} 3020 5480 0 1 {name=l236 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 3090 5460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5700 0 0 {name=MX2_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5670 0 1 {name=l237 lab=S1_0}
C {lab_pin.sym} 20 5730 0 1 {name=l238 lab=S2_0}
C {lab_pin.sym} -20 5700 0 0 {name=l239 lab=TRIMB2}
C {lab_pin.sym} 20 5700 0 1 {name=l240 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 90 5680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 5700 0 0 {name=MX2_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 5670 0 1 {name=l241 lab=S1_1}
C {lab_pin.sym} 1020 5730 0 1 {name=l242 lab=S2_0}
C {lab_pin.sym} 980 5700 0 0 {name=l243 lab=TRIM2}
C {lab_pin.sym} 1020 5700 0 1 {name=l244 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 1090 5680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 5700 0 0 {name=MX2_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 5670 0 1 {name=l245 lab=S1_2}
C {lab_pin.sym} 2020 5730 0 1 {name=l246 lab=S2_1}
C {lab_pin.sym} 1980 5700 0 0 {name=l247 lab=TRIMB2}
C {lab_pin.sym} 2020 5700 0 1 {name=l248 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 2090 5680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 5700 0 0 {name=MX2_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 5670 0 1 {name=l249 lab=S1_3}
C {lab_pin.sym} 3020 5730 0 1 {name=l250 lab=S2_1}
C {lab_pin.sym} 2980 5700 0 0 {name=l251 lab=TRIM2}
C {lab_pin.sym} 3020 5700 0 1 {name=l252 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 3090 5680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5920 0 0 {name=MX3_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5890 0 1 {name=l253 lab=S2_0}
C {lab_pin.sym} 20 5950 0 1 {name=l254 lab=VP}
C {lab_pin.sym} -20 5920 0 0 {name=l255 lab=TRIMB3}
C {lab_pin.sym} 20 5920 0 1 {name=l256 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 90 5900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 5920 0 0 {name=MX3_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 5890 0 1 {name=l257 lab=S2_1}
C {lab_pin.sym} 1020 5950 0 1 {name=l258 lab=VP}
C {lab_pin.sym} 980 5920 0 0 {name=l259 lab=TRIM3}
C {lab_pin.sym} 1020 5920 0 1 {name=l260 lab=VSS}
T {NMOS pass, the taps sit near 0.36 V} 1090 5900 0 0 0.25 0.25 {}
