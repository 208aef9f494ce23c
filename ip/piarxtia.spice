* piarxtia top level
.subckt piarxtia in outp outn ibias trim3 trim2 trim1 trim0 dcoc_en vdd vss
xbias ibias vg vtail vsf vref idc ibt vdd vss bias
xfe in vcg vrep srep vg trim3 trim2 trim1 trim0 vdd vss frontend
xrf vrep vref vdd vss reffilter
xpa vcg vref vtail vdp vdn vdd vss postamp
xbuf vdp vdn vsf outp outn vdd vss buffer
xdcoc outp outn srep idc ibt dcoc_en vdd vss dcoc
.ends piarxtia
