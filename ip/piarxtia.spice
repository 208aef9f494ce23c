* piarxtia top level
.subckt piarxtia in outp outn ibias trim3 trim2 trim1 trim0 vdd vss
xbias ibias vg vtail vsf vref vdd vss bias
xfe in vcg vrep vg trim3 trim2 trim1 trim0 vdd vss frontend
xrf vrep vref vdd vss reffilter
xpa vcg vref vtail vdp vdn vdd vss postamp
xbuf vdp vdn vsf outp outn vdd vss buffer
.ends piarxtia
