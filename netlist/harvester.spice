* FRONT END TOP
.subckt harvester RFP RFN VRAIL PG TRIM0 TRIM1 TRIM2 TRIM3 VSS
xcore RFP RFN VRAIL ITHR ILIM GOOD TRIM0 TRIM1 TRIM2 TRIM3 VSS core
xbias VRAIL ILIM ITHR ICMP VSS bias
xpgood VRAIL ITHR ICMP TRIM0 TRIM1 TRIM2 TRIM3 PG GOOD VSS pgood

* wire loads between blocks
* ILIM runs about 150 um from the reference to the core
xcw_ilim ILIM VSS cparasitic c=15f
* ITHR and ICMP, about 50 um each to the comparator
xcw_ithr ITHR VSS cparasitic c=5f
xcw_icmp ICMP VSS cparasitic c=5f
* rail feed to the housekeeping blocks, about 200 um of Metal3
xcw_rail VRAIL VSS cparasitic c=25f
* PG to its pad or next stage, about 100 um
xcw_pg PG VSS cparasitic c=10f
.ends harvester
