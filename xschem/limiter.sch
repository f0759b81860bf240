v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VRAIL}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=ILIM}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=VT}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=EN}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=TRIM0}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=TRIM1}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=TRIM2}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=TRIM3}
T {STACK} -20 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=MS1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l1 lab=N1}
C {lab_pin.sym} -20 -380 0 0 {name=l2 lab=N1}
C {lab_pin.sym} 20 -410 0 1 {name=l3 lab=VRAIL}
C {lab_pin.sym} 20 -380 0 1 {name=l4 lab=VRAIL}
T {Wide and in weak inversion, so its V_SG is
small and the PTAT drop in RS1 and RS2 sets
most of the knee.} 70 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 -180 0 0 {name=RS1 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=48 m=1}
C {lab_pin.sym} 20 -210 0 0 {name=l5 lab=N1}
C {lab_pin.sym} 20 -150 0 0 {name=l6 lab=T}
T {2.5 mm, 35% of the stack resistance. The tap T
gates MEN.} 70 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 20 0 0 {name=RS2 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=89 m=1}
C {lab_pin.sym} 20 -10 0 0 {name=l7 lab=T}
C {lab_pin.sym} 20 50 0 0 {name=l8 lab=ILIM}
T {4.5 mm. With RS1 the drop is 0.68 V at tt and
rises with temperature against the V_GS drift.} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MQ l=12u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -20 220 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 190 0 1 {name=l11 lab=ILIM}
C {lab_pin.sym} 20 220 0 1 {name=l12 lab=ILIM}
T {Pulls ILIM down when the reference is off. At
the normal trip its V_SG is below 0.3 V and it
carries under 0.2 nA.} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=CF model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 0 {name=l13 lab=VRAIL}
C {lab_pin.sym} 0 450 0 0 {name=l14 lab=ILIM}
T {0.22 pF across the stack carries VRAIL to ILIM
above the stack pole. Its size balances the
phase margin at 100 pF and 10 nF.} 50 390 0 0 0.2 0.2 {}
T {GAIN STAGE} 880 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -380 0 0 {name=MEN l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -350 0 1 {name=l15 lab=E}
C {lab_pin.sym} 880 -380 0 0 {name=l16 lab=T}
C {lab_pin.sym} 920 -410 0 1 {name=l17 lab=VRAIL}
C {lab_pin.sym} 920 -380 0 1 {name=l18 lab=VRAIL}
T {Same as MS1 with its gate at the tap, so the
gain stage gets supply only once the stack
carries most of I_LIM.} 970 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=MA l=8u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l19 lab=D}
C {lab_pin.sym} 880 220 0 0 {name=l20 lab=ILIM}
C {lab_pin.sym} 920 250 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 920 220 0 1 {name=l22 lab=VSS}
T {Trips at 0.12 to 0.3 V on ILIM over corners,
clear of the sink saturation at fast_hot. L is
held to 8 um for speed.} 970 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -180 0 0 {name=MPD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l23 lab=D}
C {lab_pin.sym} 880 -180 0 0 {name=l24 lab=D}
C {lab_pin.sym} 920 -210 0 1 {name=l25 lab=E}
C {lab_pin.sym} 920 -180 0 1 {name=l26 lab=VRAIL}
T {Short L keeps node D fast.} 970 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -180 0 0 {name=MPO l=0.5u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -150 0 1 {name=l27 lab=Z}
C {lab_pin.sym} 1780 -180 0 0 {name=l28 lab=D}
C {lab_pin.sym} 1820 -210 0 1 {name=l29 lab=E}
C {lab_pin.sym} 1820 -180 0 1 {name=l30 lab=VRAIL}
T {Eight fingers of MPD. The gain of 8 keeps the
MA current low.} 1870 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1820 20 0 0 {name=RZ w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=2 m=1}
C {lab_pin.sym} 1820 -10 0 0 {name=l31 lab=Z}
C {lab_pin.sym} 1820 50 0 0 {name=l32 lab=VSS}
T {490 kohm sets the gate gain and keeps the Z
pole above the 100 pF loop crossover.} 1870 -10 0 0 0.2 0.2 {}
T {CLAMP} 2680 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -380 0 0 {name=MC l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -410 0 1 {name=l33 lab=VRAIL}
C {lab_pin.sym} 2680 -380 0 0 {name=l34 lab=Z}
C {lab_pin.sym} 2720 -350 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2720 -380 0 1 {name=l36 lab=VSS}
T {120 uA at Z = 0.65 V at slow_cold, and Z
reaches 1.1 V at a 1.3 V rail. Off-current is
15 nA at fast_hot. At 0.3 um this kit leaks
less per square than at 1 um, and the gate
stays small.} 2770 -410 0 0 0.2 0.2 {}
