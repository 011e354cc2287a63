* mixer output driven by v(envelope), 0.65 V common mode, 100 ohm and 1 pF a pin
* Input noise is 10 nV/rtHz differential, a seeded 2 ns sample-and-hold of 158 uV rms on one pin.
bsigp sigp 0 v=0.65 + 0.5*{vin}*v(envelope)*sin(2*pi*20e6*time)
bsign sign 0 v=0.65 - 0.5*{vin}*v(envelope)*sin(2*pi*20e6*time)
vnoise sigpn sigp dc 0 trrandom(2 2n 0 158u 0)
rsp sigpn inp 100
rsn sign inn 100
cpp inp 0 1p
cpn inn 0 1p

* receiver with its DATA and TP loads
.include $ROOT/benches/receiver_pins.sp
