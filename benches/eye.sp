* piarxtia eye
.param code=8
.param loop=1
.param iavg=0
.param ilow={iavg-10u} ihigh={iavg+10u}
.include $ROOT/ip/piarxtia.spice
.include $ROOT/benches/fixture.spice

* photodiode: iavg for 4 ns, then two PRBS7 patterns at 1 Gb/s, 20 uA pp about iavg
.include $ROOT/benches/prbs7.spice

.control
set num_threads=1
tran 2p 258n 0 10p
wrdata eye.txt v(outp) v(outn)
echo "r_done = 1"
.endc
.end
