* funask pattern: 16-bit pattern after a 12-bit preamble, from a supply ramp
.param vin=0.02
.include $ROOT/circuits/funask_rx.sp

* supply ramp, bias, references, trim at 1000
.include $ROOT/benches/receiver_ramp.sp

* carrier envelope: 2 us idle, 12 bits preamble, then 1011000011010011 at 1 Mb/s, 20 ns edges
venv envelope 0 pwl(0 0 3u 0 3.02u 1 16u 1 16.02u 0 17u 0 17.02u 1 19u 1 19.02u 0 23u 0 23.02u 1
+ 25u 1 25.02u 0 26u 0 26.02u 1 27u 1 27.02u 0 29u 0 29.02u 1 31u 1 31.02u 0)
.include $ROOT/benches/pattern_source.sp

.control
save v(data) v(envelope) v(vdd) i(vsup) v(xrx.env) v(xrx.vth)
tran 1n 32u 0 2n
meas tran idd_avg avg i(vsup) from=15u to=31u
let idd_ma = -idd_avg*1000
echo "idd_ma = $&idd_ma"
wrdata pattern.txt v(data) v(envelope) v(vdd) v(xrx.env) v(xrx.vth)
.endc
.end
