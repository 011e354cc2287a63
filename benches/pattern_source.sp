* mixer output driven by v(envelope), 0.65 V common mode, 100 ohm and 1 pF a pin
bsigp sigp 0 v=0.65 + 0.5*{vin}*v(envelope)*sin(2*pi*20e6*time)
bsign sign 0 v=0.65 - 0.5*{vin}*v(envelope)*sin(2*pi*20e6*time)

* input noise, 10 nV/rtHz differential on one pin
* A sum of seeded tones sets no breakpoints, where a sampled source would cut the time step at
* every sample.
.include $ROOT/benches/input_noise.sp

rsp sigpn inp 100
rsn sign inn 100
cpp inp 0 1p
cpn inn 0 1p

* receiver with its DATA and TP loads
.include $ROOT/benches/receiver_pins.sp
