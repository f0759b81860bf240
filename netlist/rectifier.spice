* three-stage cross-coupled differential-drive rectifier

.subckt rectifier RFP RFN VRAIL VSS

* STAGES
* Three stages put the rail at 1.34 to 1.40 V at -16 dBm into 100 kohm.
xstage1 RFP RFN VSS v1 VSS rect_stage      $ source on the substrate, no body bias
xstage2 RFP RFN v1 v2 VSS rect_stage       $ NMOS bodies about 0.5 V below source
xstage3 RFP RFN v2 VRAIL VSS rect_stage    $ its n-well is the rail

* INNER HOLD CAPS
* Ripple on v1 and v2 nearly cancels under balanced drive, so one 1 pF cell each is enough.
* From 0.25 pF to 4 pF, PCE moved by 0.1 % at tt.
xhold1 v1 VSS cap_cmim w=25.82e-6 l=25.82e-6 $ 1 pF, same cell as the coupling caps
xhold2 v2 VSS cap_cmim w=25.82e-6 l=25.82e-6 $ 1 pF, same cell as the coupling caps

.ends rectifier
