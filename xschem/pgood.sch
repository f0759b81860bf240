v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by gen_housekeeping.py beside this file. Edit the script, not this sheet.} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VRAIL}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=ITHR}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=ICMP}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=TRIM0}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=TRIM1}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=TRIM2}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=TRIM3}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=PG}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=GOOD}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=VSS}
T {THRESHOLD} -100 -150 0 0 0.5 0.5 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RT w=0.5e-6 l=58.790e-6 model=rhigh body=VSS spiceprefix=X b=23 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ITHR}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VG}
T {R_T/R_B sets the PTAT part against the V_GS drift of MT} 40 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=RTG w=0.5e-6 l=58.802e-6 model=rhigh body=VSS spiceprefix=X b=15 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l3 lab=VG}
C {lab_pin.sym} 1000 30 0 0 {name=l4 lab=VD}
T {lower 40% of R_T, taps the reference-good gate} 1040 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MT l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l5 lab=VD}
C {lab_pin.sym} 2020 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l7 lab=VD}
C {lab_pin.sym} 2020 0 0 1 {name=l8 lab=VSS}
T {2 units of 2/4, wide units for a smaller process spread} 2090 -20 0 0 0.25 0.25 {}
T {DIVIDER} -100 250 0 0 0.5 0.5 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=RH w=0.5e-6 l=68.001e-6 model=rhigh body=VSS spiceprefix=X b=11 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l9 lab=VRAIL}
C {lab_pin.sym} 0 430 0 0 {name=l10 lab=DH}
T {8.9% of the string, shorted while PG is high} 40 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l11 lab=DH}
C {lab_pin.sym} 1020 370 0 1 {name=l12 lab=VRAIL}
C {lab_pin.sym} 980 400 0 0 {name=l13 lab=PGB}
C {lab_pin.sym} 1020 400 0 1 {name=l14 lab=VRAIL}
T {a few kohm on, small against R_H} 1090 380 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2000 400 0 0 {name=RTOP w=0.5e-6 l=59.732e-6 model=rhigh body=VSS spiceprefix=X b=59 m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l15 lab=DH}
C {lab_pin.sym} 2000 430 0 0 {name=l16 lab=T0}
T {fills the string to 30 Mohm} 2040 380 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3000 400 0 0 {name=RS1 w=0.5e-6 l=158.278e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 370 0 0 {name=l17 lab=T0}
C {lab_pin.sym} 3000 430 0 0 {name=l18 lab=T1}
T {one trim step, 3.40% of the tap ratio} 3040 380 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 620 0 0 {name=RS2 w=0.5e-6 l=153.071e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 590 0 0 {name=l19 lab=T1}
C {lab_pin.sym} 0 650 0 0 {name=l20 lab=T2}
T {one trim step, 3.40% of the tap ratio} 40 600 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 620 0 0 {name=RS3 w=0.5e-6 l=148.034e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 590 0 0 {name=l21 lab=T2}
C {lab_pin.sym} 1000 650 0 0 {name=l22 lab=T3}
T {one trim step, 3.40% of the tap ratio} 1040 600 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2000 620 0 0 {name=RS4 w=0.5e-6 l=143.164e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 590 0 0 {name=l23 lab=T3}
C {lab_pin.sym} 2000 650 0 0 {name=l24 lab=T4}
T {one trim step, 3.40% of the tap ratio} 2040 600 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3000 620 0 0 {name=RS5 w=0.5e-6 l=138.453e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 590 0 0 {name=l25 lab=T4}
C {lab_pin.sym} 3000 650 0 0 {name=l26 lab=T5}
T {one trim step, 3.40% of the tap ratio} 3040 600 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 840 0 0 {name=RS6 w=0.5e-6 l=133.897e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 810 0 0 {name=l27 lab=T5}
C {lab_pin.sym} 0 870 0 0 {name=l28 lab=T6}
T {one trim step, 3.40% of the tap ratio} 40 820 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 840 0 0 {name=RS7 w=0.5e-6 l=129.492e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 810 0 0 {name=l29 lab=T6}
C {lab_pin.sym} 1000 870 0 0 {name=l30 lab=T7}
T {one trim step, 3.40% of the tap ratio} 1040 820 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2000 840 0 0 {name=RS8 w=0.5e-6 l=125.231e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 810 0 0 {name=l31 lab=T7}
C {lab_pin.sym} 2000 870 0 0 {name=l32 lab=T8}
T {one trim step, 3.40% of the tap ratio} 2040 820 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3000 840 0 0 {name=RS9 w=0.5e-6 l=121.110e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 810 0 0 {name=l33 lab=T8}
C {lab_pin.sym} 3000 870 0 0 {name=l34 lab=T9}
T {one trim step, 3.40% of the tap ratio} 3040 820 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 1060 0 0 {name=RS10 w=0.5e-6 l=117.124e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1030 0 0 {name=l35 lab=T9}
C {lab_pin.sym} 0 1090 0 0 {name=l36 lab=T10}
T {one trim step, 3.40% of the tap ratio} 40 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 1060 0 0 {name=RS11 w=0.5e-6 l=113.270e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1030 0 0 {name=l37 lab=T10}
C {lab_pin.sym} 1000 1090 0 0 {name=l38 lab=T11}
T {one trim step, 3.40% of the tap ratio} 1040 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2000 1060 0 0 {name=RS12 w=0.5e-6 l=109.542e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1030 0 0 {name=l39 lab=T11}
C {lab_pin.sym} 2000 1090 0 0 {name=l40 lab=T12}
T {one trim step, 3.40% of the tap ratio} 2040 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3000 1060 0 0 {name=RS13 w=0.5e-6 l=105.937e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 1030 0 0 {name=l41 lab=T12}
C {lab_pin.sym} 3000 1090 0 0 {name=l42 lab=T13}
T {one trim step, 3.40% of the tap ratio} 3040 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 1280 0 0 {name=RS14 w=0.5e-6 l=102.451e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1250 0 0 {name=l43 lab=T13}
C {lab_pin.sym} 0 1310 0 0 {name=l44 lab=T14}
T {one trim step, 3.40% of the tap ratio} 40 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 1280 0 0 {name=RS15 w=0.5e-6 l=99.079e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1250 0 0 {name=l45 lab=T14}
C {lab_pin.sym} 1000 1310 0 0 {name=l46 lab=T15}
T {one trim step, 3.40% of the tap ratio} 1040 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2000 1280 0 0 {name=RBOT w=0.5e-6 l=64.154e-6 model=rhigh body=VSS spiceprefix=X b=44 m=1}
C {lab_pin.sym} 2000 1250 0 0 {name=l47 lab=T15}
C {lab_pin.sym} 2000 1310 0 0 {name=l48 lab=VSS}
T {bottom of the string, sets the code 15 tap} 2040 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1280 0 0 {name=CSU model=cap_cmim w=21e-6 l=21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1250 0 0 {name=l49 lab=VRAIL}
C {lab_pin.sym} 3000 1310 0 0 {name=l50 lab=T0}
T {0.66 pF. The string's own rhigh capacitance held the taps about 3 us behind a rising rail, so PG tripped far above its threshold. Sized a little below the value that makes the taps track the rail, so that a fast rise never trips early} 3040 1260 0 0 0.25 0.25 {}
T {TRIM DECODE} -100 1750 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MTN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l51 lab=TRIMB0}
C {lab_pin.sym} 20 1930 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} -20 1900 0 0 {name=l53 lab=TRIM0}
C {lab_pin.sym} 20 1900 0 1 {name=l54 lab=VSS}
T {static inverter, minimum size} 90 1880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1900 0 0 {name=MTP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1930 0 1 {name=l55 lab=TRIMB0}
C {lab_pin.sym} 1020 1870 0 1 {name=l56 lab=VRAIL}
C {lab_pin.sym} 980 1900 0 0 {name=l57 lab=TRIM0}
C {lab_pin.sym} 1020 1900 0 1 {name=l58 lab=VRAIL}
T {static inverter, minimum size} 1090 1880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1900 0 0 {name=MTN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1870 0 1 {name=l59 lab=TRIMB1}
C {lab_pin.sym} 2020 1930 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1980 1900 0 0 {name=l61 lab=TRIM1}
C {lab_pin.sym} 2020 1900 0 1 {name=l62 lab=VSS}
T {static inverter, minimum size} 2090 1880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1900 0 0 {name=MTP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1930 0 1 {name=l63 lab=TRIMB1}
C {lab_pin.sym} 3020 1870 0 1 {name=l64 lab=VRAIL}
C {lab_pin.sym} 2980 1900 0 0 {name=l65 lab=TRIM1}
C {lab_pin.sym} 3020 1900 0 1 {name=l66 lab=VRAIL}
T {static inverter, minimum size} 3090 1880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2120 0 0 {name=MTN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2090 0 1 {name=l67 lab=TRIMB2}
C {lab_pin.sym} 20 2150 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} -20 2120 0 0 {name=l69 lab=TRIM2}
C {lab_pin.sym} 20 2120 0 1 {name=l70 lab=VSS}
T {static inverter, minimum size} 90 2100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2120 0 0 {name=MTP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2150 0 1 {name=l71 lab=TRIMB2}
C {lab_pin.sym} 1020 2090 0 1 {name=l72 lab=VRAIL}
C {lab_pin.sym} 980 2120 0 0 {name=l73 lab=TRIM2}
C {lab_pin.sym} 1020 2120 0 1 {name=l74 lab=VRAIL}
T {static inverter, minimum size} 1090 2100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2120 0 0 {name=MTN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2090 0 1 {name=l75 lab=TRIMB3}
C {lab_pin.sym} 2020 2150 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1980 2120 0 0 {name=l77 lab=TRIM3}
C {lab_pin.sym} 2020 2120 0 1 {name=l78 lab=VSS}
T {static inverter, minimum size} 2090 2100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2120 0 0 {name=MTP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2150 0 1 {name=l79 lab=TRIMB3}
C {lab_pin.sym} 3020 2090 0 1 {name=l80 lab=VRAIL}
C {lab_pin.sym} 2980 2120 0 0 {name=l81 lab=TRIM3}
C {lab_pin.sym} 3020 2120 0 1 {name=l82 lab=VRAIL}
T {static inverter, minimum size} 3090 2100 0 0 0.25 0.25 {}
T {TAP SELECT} -100 2590 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2740 0 0 {name=MX0_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2710 0 1 {name=l83 lab=T0}
C {lab_pin.sym} 20 2770 0 1 {name=l84 lab=S0_0}
C {lab_pin.sym} -20 2740 0 0 {name=l85 lab=TRIMB0}
C {lab_pin.sym} 20 2740 0 1 {name=l86 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 90 2720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2740 0 0 {name=MX0_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2710 0 1 {name=l87 lab=T1}
C {lab_pin.sym} 1020 2770 0 1 {name=l88 lab=S0_0}
C {lab_pin.sym} 980 2740 0 0 {name=l89 lab=TRIM0}
C {lab_pin.sym} 1020 2740 0 1 {name=l90 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 1090 2720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2740 0 0 {name=MX0_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2710 0 1 {name=l91 lab=T2}
C {lab_pin.sym} 2020 2770 0 1 {name=l92 lab=S0_1}
C {lab_pin.sym} 1980 2740 0 0 {name=l93 lab=TRIMB0}
C {lab_pin.sym} 2020 2740 0 1 {name=l94 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 2090 2720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2740 0 0 {name=MX0_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2710 0 1 {name=l95 lab=T3}
C {lab_pin.sym} 3020 2770 0 1 {name=l96 lab=S0_1}
C {lab_pin.sym} 2980 2740 0 0 {name=l97 lab=TRIM0}
C {lab_pin.sym} 3020 2740 0 1 {name=l98 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 3090 2720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2960 0 0 {name=MX0_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2930 0 1 {name=l99 lab=T4}
C {lab_pin.sym} 20 2990 0 1 {name=l100 lab=S0_2}
C {lab_pin.sym} -20 2960 0 0 {name=l101 lab=TRIMB0}
C {lab_pin.sym} 20 2960 0 1 {name=l102 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 90 2940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2960 0 0 {name=MX0_5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2930 0 1 {name=l103 lab=T5}
C {lab_pin.sym} 1020 2990 0 1 {name=l104 lab=S0_2}
C {lab_pin.sym} 980 2960 0 0 {name=l105 lab=TRIM0}
C {lab_pin.sym} 1020 2960 0 1 {name=l106 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 1090 2940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2960 0 0 {name=MX0_6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2930 0 1 {name=l107 lab=T6}
C {lab_pin.sym} 2020 2990 0 1 {name=l108 lab=S0_3}
C {lab_pin.sym} 1980 2960 0 0 {name=l109 lab=TRIMB0}
C {lab_pin.sym} 2020 2960 0 1 {name=l110 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 2090 2940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2960 0 0 {name=MX0_7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2930 0 1 {name=l111 lab=T7}
C {lab_pin.sym} 3020 2990 0 1 {name=l112 lab=S0_3}
C {lab_pin.sym} 2980 2960 0 0 {name=l113 lab=TRIM0}
C {lab_pin.sym} 3020 2960 0 1 {name=l114 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 3090 2940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3180 0 0 {name=MX0_8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3150 0 1 {name=l115 lab=T8}
C {lab_pin.sym} 20 3210 0 1 {name=l116 lab=S0_4}
C {lab_pin.sym} -20 3180 0 0 {name=l117 lab=TRIMB0}
C {lab_pin.sym} 20 3180 0 1 {name=l118 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 90 3160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3180 0 0 {name=MX0_9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3150 0 1 {name=l119 lab=T9}
C {lab_pin.sym} 1020 3210 0 1 {name=l120 lab=S0_4}
C {lab_pin.sym} 980 3180 0 0 {name=l121 lab=TRIM0}
C {lab_pin.sym} 1020 3180 0 1 {name=l122 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 1090 3160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3180 0 0 {name=MX0_10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3150 0 1 {name=l123 lab=T10}
C {lab_pin.sym} 2020 3210 0 1 {name=l124 lab=S0_5}
C {lab_pin.sym} 1980 3180 0 0 {name=l125 lab=TRIMB0}
C {lab_pin.sym} 2020 3180 0 1 {name=l126 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 2090 3160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3180 0 0 {name=MX0_11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 3150 0 1 {name=l127 lab=T11}
C {lab_pin.sym} 3020 3210 0 1 {name=l128 lab=S0_5}
C {lab_pin.sym} 2980 3180 0 0 {name=l129 lab=TRIM0}
C {lab_pin.sym} 3020 3180 0 1 {name=l130 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 3090 3160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MX0_12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l131 lab=T12}
C {lab_pin.sym} 20 3430 0 1 {name=l132 lab=S0_6}
C {lab_pin.sym} -20 3400 0 0 {name=l133 lab=TRIMB0}
C {lab_pin.sym} 20 3400 0 1 {name=l134 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 90 3380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3400 0 0 {name=MX0_13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3370 0 1 {name=l135 lab=T13}
C {lab_pin.sym} 1020 3430 0 1 {name=l136 lab=S0_6}
C {lab_pin.sym} 980 3400 0 0 {name=l137 lab=TRIM0}
C {lab_pin.sym} 1020 3400 0 1 {name=l138 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 1090 3380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3400 0 0 {name=MX0_14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3370 0 1 {name=l139 lab=T14}
C {lab_pin.sym} 2020 3430 0 1 {name=l140 lab=S0_7}
C {lab_pin.sym} 1980 3400 0 0 {name=l141 lab=TRIMB0}
C {lab_pin.sym} 2020 3400 0 1 {name=l142 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 2090 3380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3400 0 0 {name=MX0_15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 3370 0 1 {name=l143 lab=T15}
C {lab_pin.sym} 3020 3430 0 1 {name=l144 lab=S0_7}
C {lab_pin.sym} 2980 3400 0 0 {name=l145 lab=TRIM0}
C {lab_pin.sym} 3020 3400 0 1 {name=l146 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 3090 3380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3620 0 0 {name=MX1_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3590 0 1 {name=l147 lab=S0_0}
C {lab_pin.sym} 20 3650 0 1 {name=l148 lab=S1_0}
C {lab_pin.sym} -20 3620 0 0 {name=l149 lab=TRIMB1}
C {lab_pin.sym} 20 3620 0 1 {name=l150 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 90 3600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3620 0 0 {name=MX1_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3590 0 1 {name=l151 lab=S0_1}
C {lab_pin.sym} 1020 3650 0 1 {name=l152 lab=S1_0}
C {lab_pin.sym} 980 3620 0 0 {name=l153 lab=TRIM1}
C {lab_pin.sym} 1020 3620 0 1 {name=l154 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 1090 3600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3620 0 0 {name=MX1_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3590 0 1 {name=l155 lab=S0_2}
C {lab_pin.sym} 2020 3650 0 1 {name=l156 lab=S1_1}
C {lab_pin.sym} 1980 3620 0 0 {name=l157 lab=TRIMB1}
C {lab_pin.sym} 2020 3620 0 1 {name=l158 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 2090 3600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3620 0 0 {name=MX1_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 3590 0 1 {name=l159 lab=S0_3}
C {lab_pin.sym} 3020 3650 0 1 {name=l160 lab=S1_1}
C {lab_pin.sym} 2980 3620 0 0 {name=l161 lab=TRIM1}
C {lab_pin.sym} 3020 3620 0 1 {name=l162 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 3090 3600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3840 0 0 {name=MX1_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3810 0 1 {name=l163 lab=S0_4}
C {lab_pin.sym} 20 3870 0 1 {name=l164 lab=S1_2}
C {lab_pin.sym} -20 3840 0 0 {name=l165 lab=TRIMB1}
C {lab_pin.sym} 20 3840 0 1 {name=l166 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 90 3820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3840 0 0 {name=MX1_5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3810 0 1 {name=l167 lab=S0_5}
C {lab_pin.sym} 1020 3870 0 1 {name=l168 lab=S1_2}
C {lab_pin.sym} 980 3840 0 0 {name=l169 lab=TRIM1}
C {lab_pin.sym} 1020 3840 0 1 {name=l170 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 1090 3820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3840 0 0 {name=MX1_6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3810 0 1 {name=l171 lab=S0_6}
C {lab_pin.sym} 2020 3870 0 1 {name=l172 lab=S1_3}
C {lab_pin.sym} 1980 3840 0 0 {name=l173 lab=TRIMB1}
C {lab_pin.sym} 2020 3840 0 1 {name=l174 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 2090 3820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3840 0 0 {name=MX1_7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 3810 0 1 {name=l175 lab=S0_7}
C {lab_pin.sym} 3020 3870 0 1 {name=l176 lab=S1_3}
C {lab_pin.sym} 2980 3840 0 0 {name=l177 lab=TRIM1}
C {lab_pin.sym} 3020 3840 0 1 {name=l178 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 3090 3820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4060 0 0 {name=MX2_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4030 0 1 {name=l179 lab=S1_0}
C {lab_pin.sym} 20 4090 0 1 {name=l180 lab=S2_0}
C {lab_pin.sym} -20 4060 0 0 {name=l181 lab=TRIMB2}
C {lab_pin.sym} 20 4060 0 1 {name=l182 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 90 4040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4060 0 0 {name=MX2_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4030 0 1 {name=l183 lab=S1_1}
C {lab_pin.sym} 1020 4090 0 1 {name=l184 lab=S2_0}
C {lab_pin.sym} 980 4060 0 0 {name=l185 lab=TRIM2}
C {lab_pin.sym} 1020 4060 0 1 {name=l186 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 1090 4040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4060 0 0 {name=MX2_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4030 0 1 {name=l187 lab=S1_2}
C {lab_pin.sym} 2020 4090 0 1 {name=l188 lab=S2_1}
C {lab_pin.sym} 1980 4060 0 0 {name=l189 lab=TRIMB2}
C {lab_pin.sym} 2020 4060 0 1 {name=l190 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 2090 4040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 4060 0 0 {name=MX2_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 4030 0 1 {name=l191 lab=S1_3}
C {lab_pin.sym} 3020 4090 0 1 {name=l192 lab=S2_1}
C {lab_pin.sym} 2980 4060 0 0 {name=l193 lab=TRIM2}
C {lab_pin.sym} 3020 4060 0 1 {name=l194 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 3090 4040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4280 0 0 {name=MX3_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4250 0 1 {name=l195 lab=S2_0}
C {lab_pin.sym} 20 4310 0 1 {name=l196 lab=VP}
C {lab_pin.sym} -20 4280 0 0 {name=l197 lab=TRIMB3}
C {lab_pin.sym} 20 4280 0 1 {name=l198 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 90 4260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4280 0 0 {name=MX3_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4250 0 1 {name=l199 lab=S2_1}
C {lab_pin.sym} 1020 4310 0 1 {name=l200 lab=VP}
C {lab_pin.sym} 980 4280 0 0 {name=l201 lab=TRIM3}
C {lab_pin.sym} 1020 4280 0 1 {name=l202 lab=VSS}
T {NMOS pass, the rail on its gate is well above the 0.35 V taps} 1090 4260 0 0 0.25 0.25 {}
T {COMPARATOR} -100 4530 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4680 0 0 {name=MTL l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4650 0 1 {name=l203 lab=CS}
C {lab_pin.sym} 20 4710 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} -20 4680 0 0 {name=l205 lab=VD}
C {lab_pin.sym} 20 4680 0 1 {name=l206 lab=VSS}
T {tail, one MT unit, I_ref/2} 90 4660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4680 0 0 {name=MI1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4650 0 1 {name=l207 lab=O1B}
C {lab_pin.sym} 1020 4710 0 1 {name=l208 lab=CS}
C {lab_pin.sym} 980 4680 0 0 {name=l209 lab=ITHR}
C {lab_pin.sym} 1020 4680 0 1 {name=l210 lab=VSS}
T {input pair, small gates so the taps settle fast} 1090 4660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4680 0 0 {name=MI2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4650 0 1 {name=l211 lab=O1}
C {lab_pin.sym} 2020 4710 0 1 {name=l212 lab=CS}
C {lab_pin.sym} 1980 4680 0 0 {name=l213 lab=VP}
C {lab_pin.sym} 2020 4680 0 1 {name=l214 lab=VSS}
T {tap side on the high-impedance node, so O2 reads below at power-up} 2090 4660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 4680 0 0 {name=MPL1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 4710 0 1 {name=l215 lab=O1B}
C {lab_pin.sym} 3020 4650 0 1 {name=l216 lab=VRAIL}
C {lab_pin.sym} 2980 4680 0 0 {name=l217 lab=O1B}
C {lab_pin.sym} 3020 4680 0 1 {name=l218 lab=VRAIL}
T {load diode, 2/2 like MPL2 for matching} 3090 4660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4900 0 0 {name=MPL2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4930 0 1 {name=l219 lab=O1}
C {lab_pin.sym} 20 4870 0 1 {name=l220 lab=VRAIL}
C {lab_pin.sym} -20 4900 0 0 {name=l221 lab=O1B}
C {lab_pin.sym} 20 4900 0 1 {name=l222 lab=VRAIL}
T {matches MPL1} 90 4880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4900 0 0 {name=MPS l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 4930 0 1 {name=l223 lab=O2}
C {lab_pin.sym} 1020 4870 0 1 {name=l224 lab=VRAIL}
C {lab_pin.sym} 980 4900 0 0 {name=l225 lab=O1}
C {lab_pin.sym} 1020 4900 0 1 {name=l226 lab=VRAIL}
T {second stage, same size as the load} 1090 4880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4900 0 0 {name=MNS l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4870 0 1 {name=l227 lab=O2}
C {lab_pin.sym} 2020 4930 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 1980 4900 0 0 {name=l229 lab=VD}
C {lab_pin.sym} 2020 4900 0 1 {name=l230 lab=VSS}
T {half the tail, so the second stage adds no offset} 2090 4880 0 0 0.25 0.25 {}
T {REFERENCE GOOD} -100 5150 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5300 0 0 {name=MG l=18u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5270 0 1 {name=l231 lab=ICMP}
C {lab_pin.sym} 20 5330 0 1 {name=l232 lab=VSS}
C {lab_pin.sym} -20 5300 0 0 {name=l233 lab=VG}
C {lab_pin.sym} 20 5300 0 1 {name=l234 lab=VSS}
T {copy of the MT current raised by exp(I R_TG / n V_t), because its gate sits on the tap. I R_T / n V_t is set by R_T/R_B and ln 8, so it passes the I_ref/4 on ICMP at a fixed fraction of the final I_ref. A plain mirror of MT would pass while I_ref still rises with the rail} 90 5280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 5300 0 0 {name=MHL l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 5330 0 1 {name=l235 lab=ICMP}
C {lab_pin.sym} 1020 5270 0 1 {name=l236 lab=VRAIL}
C {lab_pin.sym} 980 5300 0 0 {name=l237 lab=VRAIL}
C {lab_pin.sym} 1020 5300 0 1 {name=l238 lab=VRAIL}
T {off device, its leakage beats the MG leakage while the bias is off} 1090 5280 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2000 5300 0 0 {name=CH model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 5270 0 0 {name=l239 lab=VRAIL}
C {lab_pin.sym} 2000 5330 0 0 {name=l240 lab=ICMP}
T {24 fF, keeps ICMP with the rail on a fast ramp} 2040 5280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 5300 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 5270 0 1 {name=l241 lab=GOOD}
C {lab_pin.sym} 3020 5330 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 2980 5300 0 0 {name=l243 lab=ICMP}
C {lab_pin.sym} 3020 5300 0 1 {name=l244 lab=VSS}
T {strong side, GOOD falls once ICMP passes about 0.15 V} 3090 5280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5520 0 0 {name=MRP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5550 0 1 {name=l245 lab=GOOD}
C {lab_pin.sym} 20 5490 0 1 {name=l246 lab=VRAIL}
C {lab_pin.sym} -20 5520 0 0 {name=l247 lab=ICMP}
C {lab_pin.sym} 20 5520 0 1 {name=l248 lab=VRAIL}
T {weak side, limits the current while ICMP is high} 90 5500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 5520 0 0 {name=CG model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 5490 0 0 {name=l249 lab=GOOD}
C {lab_pin.sym} 1000 5550 0 0 {name=l250 lab=VSS}
T {24 fF, holds GOOD low while the rail rises} 1040 5500 0 0 0.25 0.25 {}
T {OUTPUT LOGIC} -100 5770 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5920 0 0 {name=MBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5890 0 1 {name=l251 lab=BELOW}
C {lab_pin.sym} 20 5950 0 1 {name=l252 lab=VSS}
C {lab_pin.sym} -20 5920 0 0 {name=l253 lab=O2}
C {lab_pin.sym} 20 5920 0 1 {name=l254 lab=VSS}
T {minimum size, static} 90 5900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 5920 0 0 {name=MBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 5950 0 1 {name=l255 lab=BELOW}
C {lab_pin.sym} 1020 5890 0 1 {name=l256 lab=VRAIL}
C {lab_pin.sym} 980 5920 0 0 {name=l257 lab=O2}
C {lab_pin.sym} 1020 5920 0 1 {name=l258 lab=VRAIL}
T {minimum size, static} 1090 5900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 5920 0 0 {name=MAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 5890 0 1 {name=l259 lab=ABOVE}
C {lab_pin.sym} 2020 5950 0 1 {name=l260 lab=VSS}
C {lab_pin.sym} 1980 5920 0 0 {name=l261 lab=BELOW}
C {lab_pin.sym} 2020 5920 0 1 {name=l262 lab=VSS}
T {minimum size, static} 2090 5900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 5920 0 0 {name=MAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 5950 0 1 {name=l263 lab=ABOVE}
C {lab_pin.sym} 3020 5890 0 1 {name=l264 lab=VRAIL}
C {lab_pin.sym} 2980 5920 0 0 {name=l265 lab=BELOW}
C {lab_pin.sym} 3020 5920 0 1 {name=l266 lab=VRAIL}
T {minimum size, static} 3090 5900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6140 0 0 {name=MQN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6110 0 1 {name=l267 lab=PGB}
C {lab_pin.sym} 20 6170 0 1 {name=l268 lab=QN}
C {lab_pin.sym} -20 6140 0 0 {name=l269 lab=ABOVE}
C {lab_pin.sym} 20 6140 0 1 {name=l270 lab=VSS}
T {NAND of ABOVE and GOOD, minimum size} 90 6120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 6140 0 0 {name=MQN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 6110 0 1 {name=l271 lab=QN}
C {lab_pin.sym} 1020 6170 0 1 {name=l272 lab=VSS}
C {lab_pin.sym} 980 6140 0 0 {name=l273 lab=GOOD}
C {lab_pin.sym} 1020 6140 0 1 {name=l274 lab=VSS}
T {NAND of ABOVE and GOOD, minimum size} 1090 6120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 6140 0 0 {name=MQP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 6170 0 1 {name=l275 lab=PGB}
C {lab_pin.sym} 2020 6110 0 1 {name=l276 lab=VRAIL}
C {lab_pin.sym} 1980 6140 0 0 {name=l277 lab=ABOVE}
C {lab_pin.sym} 2020 6140 0 1 {name=l278 lab=VRAIL}
T {NAND of ABOVE and GOOD, minimum size} 2090 6120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 6140 0 0 {name=MQP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 6170 0 1 {name=l279 lab=PGB}
C {lab_pin.sym} 3020 6110 0 1 {name=l280 lab=VRAIL}
C {lab_pin.sym} 2980 6140 0 0 {name=l281 lab=GOOD}
C {lab_pin.sym} 3020 6140 0 1 {name=l282 lab=VRAIL}
T {NAND of ABOVE and GOOD, minimum size} 3090 6120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6360 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6330 0 1 {name=l283 lab=PG}
C {lab_pin.sym} 20 6390 0 1 {name=l284 lab=VSS}
C {lab_pin.sym} -20 6360 0 0 {name=l285 lab=PGB}
C {lab_pin.sym} 20 6360 0 1 {name=l286 lab=VSS}
T {output driver, wider than the logic for the PG load} 90 6340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 6360 0 0 {name=MOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 6390 0 1 {name=l287 lab=PG}
C {lab_pin.sym} 1020 6330 0 1 {name=l288 lab=VRAIL}
C {lab_pin.sym} 980 6360 0 0 {name=l289 lab=PGB}
C {lab_pin.sym} 1020 6360 0 1 {name=l290 lab=VRAIL}
T {output driver, wider than the logic for the PG load} 1090 6340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 6360 0 0 {name=MPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 6330 0 1 {name=l291 lab=PG}
C {lab_pin.sym} 2020 6390 0 1 {name=l292 lab=VSS}
C {lab_pin.sym} 1980 6360 0 0 {name=l293 lab=ICMP}
C {lab_pin.sym} 2020 6360 0 1 {name=l294 lab=VSS}
T {weak pull-down while ICMP follows the rail, before any gate can drive PG. Minimum L, because the kit's longer and narrower devices leak more with ICMP resting near 45 mV at fast_hot} 2090 6340 0 0 0.25 0.25 {}
