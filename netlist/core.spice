* RECTIFIER AND LIMITER (DRAWN CELL)
.subckt core RFP RFN VRAIL VT ILIM EN TRIM0 TRIM1 TRIM2 TRIM3 VSS
xrect RFP RFN VRAIL VSS rectifier
xlim VRAIL ILIM VSS VT EN TRIM0 TRIM1 TRIM2 TRIM3 limiter

.ends core
