v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by gen_housekeeping.py beside this file. Edit the script, not this sheet.} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VRAIL}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=ILIM}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=ITHR}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=ICMP}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=VSS}
T {BETA MULTIPLIER} -100 -150 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=NC}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VRAIL}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VRAIL}
T {2 units of 2/4, weak inversion keeps V_SG near 0.3 V} 90 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP2 l=4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 1020 -30 0 1 {name=l6 lab=VRAIL}
C {lab_pin.sym} 980 0 0 0 {name=l7 lab=PB}
C {lab_pin.sym} 1020 0 0 1 {name=l8 lab=VRAIL}
T {matches MP1, long L for low output conductance} 1090 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MC1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l9 lab=NC}
C {lab_pin.sym} 2020 30 0 1 {name=l10 lab=NG}
C {lab_pin.sym} 1980 0 0 0 {name=l11 lab=NC}
C {lab_pin.sym} 2020 0 0 1 {name=l12 lab=VSS}
T {cascode bias diode, wide for a small V_GS} 2090 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MC2 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l13 lab=PB}
C {lab_pin.sym} 3020 30 0 1 {name=l14 lab=ND}
C {lab_pin.sym} 2980 0 0 0 {name=l15 lab=NC}
C {lab_pin.sym} 3020 0 0 1 {name=l16 lab=VSS}
T {4 fingers of MC1, holds MN2 V_DS near that of MN1 against DIBL} 3090 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN1 l=8u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=NG}
C {lab_pin.sym} 20 250 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -20 220 0 0 {name=l19 lab=NG}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=VSS}
T {4 units of 0.5/8, V_GS stays above 0.1 V at fast_hot} 90 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=MN2 l=8u w=16u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l21 lab=ND}
C {lab_pin.sym} 1020 250 0 1 {name=l22 lab=NR}
C {lab_pin.sym} 980 220 0 0 {name=l23 lab=NG}
C {lab_pin.sym} 1020 220 0 1 {name=l24 lab=VSS}
T {32 units, K = 8} 1090 200 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2000 220 0 0 {name=RB w=0.5e-6 l=60.770e-6 model=rhigh body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2000 190 0 0 {name=l25 lab=NR}
C {lab_pin.sym} 2000 250 0 0 {name=l26 lab=VSS}
T {sets I_ref = V_t ln(8) / R_B, about 30 nA} 2040 200 0 0 0.25 0.25 {}
T {OUTPUTS} -100 470 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=MPT l=4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l27 lab=ITHR}
C {lab_pin.sym} 20 590 0 1 {name=l28 lab=VRAIL}
C {lab_pin.sym} -20 620 0 0 {name=l29 lab=PB}
C {lab_pin.sym} 20 620 0 1 {name=l30 lab=VRAIL}
T {1x copy into the pgood threshold branch} 90 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 620 0 0 {name=MPC l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 650 0 1 {name=l31 lab=ICMP}
C {lab_pin.sym} 1020 590 0 1 {name=l32 lab=VRAIL}
C {lab_pin.sym} 980 620 0 0 {name=l33 lab=PB}
C {lab_pin.sym} 1020 620 0 1 {name=l34 lab=VRAIL}
T {half a unit, 1/4 copy for reference good} 1090 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 620 0 0 {name=MNL l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 590 0 1 {name=l35 lab=ILIM}
C {lab_pin.sym} 2020 650 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1980 620 0 0 {name=l37 lab=NG}
C {lab_pin.sym} 2020 620 0 1 {name=l38 lab=VSS}
T {one MN1 unit at twice its L, I_ref/5.3 to I_ref/7 over the corners, all that the limiter's bias mirror needs; no cascode so that the pin works down to 0.15 V} 2090 600 0 0 0.25 0.25 {}
T {START-UP} -100 870 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=MS1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l39 lab=VRAIL}
C {lab_pin.sym} 20 1050 0 1 {name=l40 lab=NC}
C {lab_pin.sym} -20 1020 0 0 {name=l41 lab=SA}
C {lab_pin.sym} 20 1020 0 1 {name=l42 lab=VSS}
T {0.3/1 follower into NC, kicks the core within a few us, off once SA is low} 90 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1020 0 0 {name=MS2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 990 0 1 {name=l43 lab=SP}
C {lab_pin.sym} 1020 1050 0 1 {name=l44 lab=SM}
C {lab_pin.sym} 980 1020 0 0 {name=l45 lab=NG}
C {lab_pin.sym} 1020 1020 0 1 {name=l46 lab=VSS}
T {two MN2 units in series on NR, I_ref/64} 1090 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1020 0 0 {name=MS3 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 990 0 1 {name=l47 lab=SM}
C {lab_pin.sym} 2020 1050 0 1 {name=l48 lab=NR}
C {lab_pin.sym} 1980 1020 0 0 {name=l49 lab=NG}
C {lab_pin.sym} 2020 1020 0 1 {name=l50 lab=VSS}
T {two MN2 units in series on NR, I_ref/64} 2090 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1020 0 0 {name=MS4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1050 0 1 {name=l51 lab=SP}
C {lab_pin.sym} 3020 990 0 1 {name=l52 lab=VRAIL}
C {lab_pin.sym} 2980 1020 0 0 {name=l53 lab=SP}
C {lab_pin.sym} 3020 1020 0 1 {name=l54 lab=VRAIL}
T {diode for the MS2 current, small to keep SA fast} 3090 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1240 0 0 {name=MS5 l=2u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l55 lab=SA}
C {lab_pin.sym} 20 1210 0 1 {name=l56 lab=VRAIL}
C {lab_pin.sym} -20 1240 0 0 {name=l57 lab=SP}
C {lab_pin.sym} 20 1240 0 1 {name=l58 lab=VRAIL}
T {4 units of MS4, SA is pulled up while V(NR) < V_t ln 2} 90 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1240 0 0 {name=MS6 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1210 0 1 {name=l59 lab=SA}
C {lab_pin.sym} 1020 1270 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 980 1240 0 0 {name=l61 lab=NG}
C {lab_pin.sym} 1020 1240 0 1 {name=l62 lab=VSS}
T {one MN1 unit, I_ref/4} 1090 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1240 0 0 {name=MS7 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1210 0 0 {name=l63 lab=VRAIL}
C {lab_pin.sym} 2000 1270 0 0 {name=l64 lab=SA}
T {lifts SA with the rail on a fast ramp, small so that SA falls within a few us} 2040 1220 0 0 0.25 0.25 {}
