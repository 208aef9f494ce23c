* piarxtia trim reading
* Read through a session (benches/run.py, Session): each reading alters the trim pins, the mode pin and the
* photocurrent and takes an operating point, printing outp - outn.
.param code=8
.param loop=0
.param iavg=10u
.include $ROOT/ip/piarxtia.spice
.include $ROOT/benches/fixture.spice

* photodiode, dc
IPD vdd pda dc {iavg}
.end
