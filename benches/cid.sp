* piarxtia runs of identical digits
.param code=8
.param loop=1
.param iavg=0
.param ilow={iavg-10u} ihigh={iavg+10u}
.include $ROOT/ip/piarxtia.spice
.include $ROOT/benches/fixture.spice

* photodiode: iavg for 4 ns, then 24 warm-up bits and PRBS7 with a run of 72 ones and one of 72 zeros, 20 uA pp about iavg
.include $ROOT/benches/cid.spice

* KLU solves the extracted chain's matrix about 12 % faster than Sparse, with the same eye at ss_hot and tt
.option klu
.control
set num_threads=1
* steps of at most 40 ps, a 25th of a bit: at ff_cold and 50 uA the eye read within 0.002 mV of a 5 ps run
tran 2p 319n 0 40p
wrdata cid.txt v(outp) v(outn)
echo "r_done = 1"
.endc
.end
