* piarxtia behavioural model
* The bench that fits it writes the card piarxtia_va with the fitted parameters.
.subckt piarxtia in outp outn ibias trim3 trim2 trim1 trim0 dcoc_en vdd vss
NVA in outp outn ibias trim3 trim2 trim1 trim0 dcoc_en vdd vss piarxtia_va
.ends piarxtia
