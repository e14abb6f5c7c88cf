* RING, BUFFERS AND DIVIDER
* Bench stand-in for the settling run, fitted at the corner: the frequency is fnom at vbn0 and
* vbp0 and moves with kn on vbn and kp on vbp. cvbn and cvbp are the ring's gate loads.
.subckt behav_oscillator vbn vbp ph0 fb vdd vss fnom=800e6 vbn0=0.8 vbp0=0.79 kn=3.9e9 kp=-5.6e8
+ delay=435p release=40n cvbn=0.79p cvbp=0.13p sharp=22
cgaten vbn vss {cvbn}
cgatep vbp vdd {cvbp}

* PHASE
* Only the drift from fnom is integrated, in GHz on a 1 F capacitor, so the accumulator holds
* cycles of ph0 and stays small enough for reltol to keep its meaning. The drift is held at
* zero until the preset is released, which fixes the start phase, and also keeps the
* operating point from seeing the leak resistor.
bdrift drift vss v = 1e-9 * ({kn} * (v(vbn, vss) - {vbn0}) + {kp} * (v(vbp, vss) - {vbp0}))
bintegrate vss acc i = u(time - {release}) * v(drift, vss)
cacc acc vss 1
racc acc vss 1e12

* OUTPUTS
* fb rises when ph0 has made 8 more cycles and the divider's delay has passed. The delay is
* taken at the present frequency, since the accumulator holds no history.
bph0 ph0 vss v = 0.5 * v(vdd, vss) * (1 + tanh(2 * sin(2 * pi * ({fnom} * time + 1e9 * v(acc, vss)))))
bfb fb vss v = 0.5 * v(vdd, vss) * (1 + tanh({sharp} * sin(2 * pi / 8 * ({fnom} * time + 1e9 * v(acc, vss)
+ - ({fnom} + 1e9 * u(time - {release}) * v(drift, vss)) * {delay}))))
.ends behav_oscillator
