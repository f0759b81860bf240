* RECTIFIER AND LIMITER (DRAWN CELL)
.subckt core RFP RFN VRAIL VT ILIM EN TRIM0 TRIM1 TRIM2 TRIM3 VSS
xrect RFP RFN VRAIL VSS rectifier
xlim VRAIL ILIM VSS VT EN TRIM0 TRIM1 TRIM2 TRIM3 limiter

* wire loads until extracted
* rail strap from stage 3 to the clamp drain, about 60 um of Metal2
xcw_rail VRAIL VSS cparasitic c=12f
* ILIM from the core edge to the stack, about 40 um of Metal1
xcw_ilim ILIM VSS cparasitic c=4f
.ends core
