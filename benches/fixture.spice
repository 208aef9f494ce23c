* piarxtia bench fixture
* The deck defines the parameters code and loop (1 closes the offset loop), and the photocurrent source IPD from vdd into pda.

* supply through 1 Ohm
VSUP supply 0 {vdd}
RSUP supply vdd 1

* 20 uA into ibias from a pfet mirror on vdd
IREF pref 0 20u
XPM1 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=2
XPM2 ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=2

* static trim pins through 1 kOhm
VT3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0 t0 0 {vdd*(code-2*floor(code/2))}
RT3 t3 trim3 1k
RT2 t2 trim2 1k
RT1 t1 trim1 1k
RT0 t0 trim0 1k

* mode pin through 1 kOhm, 1 for the receiver mode
VEN en 0 {vdd*loop}
REN en dcoc_en 1k

* photodiode: 0.1 pF, 85 Ohm, 15.2 fF pad, 0.17 nH bond wire, cathode on vdd
CPD pda vdd 0.1p
RPD pda pad 85
CPAD pad 0 15.2f
LBW pad pin 0.17n
VPIN pin in 0

XDUT in outp outn ibias trim3 trim2 trim1 trim0 dcoc_en vdd 0 piarxtia

* next stage 100 fF and 20 fF of wire a side
CLP outp 0 120f
CLN outn 0 120f
