* funask pattern over mismatch: idle time, the 12-bit preamble and the first nine bits with the four-zero run
.param vin=0.002
.include $ROOT/circuits/funask_rx.sp

* supply ramp, bias, references, trim at 1000
.include $ROOT/benches/receiver_ramp.sp

* carrier envelope: 2 us idle, 12 bits preamble, then 101100001 at 1 Mb/s, 20 ns edges
venv envelope 0 pwl(0 0 3u 0 3.02u 1 16u 1 16.02u 0 17u 0 17.02u 1 19u 1 19.02u 0 23u 0 23.02u 1)
.include $ROOT/benches/pattern_source.sp

.control
save v(data) v(envelope) v(vdd) v(xrx.env) v(xrx.vth)
tran 1n 24.5u 0 3n
wrdata pattern.txt v(data) v(envelope) v(vdd) v(xrx.env) v(xrx.vth)
.endc
.end
