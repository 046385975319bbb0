Open tracking inputs of the oscillator model
============================================

The oscillator model takes the tracking code and the drift on three inputs after its phase output (trk, dvdd and dtemp), and each input holds a 1 pS conductance to ground so that an instance may leave it off. In a short deck that left them off, with code ends of x0.7 and x1.4 set, the instance's frequency output read 1.8e28 MHz. The deck started its transient from an operating point. The model's phase node is an integrator with no DC solution, so the operating point is singular, and ngspice gave the unconnected input nodes values such as -0.90 V, which the code factor read as a code 0.9 units below the middle. A run from uic, as every model run makes, read the open inputs at zero.

Every deck now ties the inputs itself. The behavioural loop drives them from zero-volt sources, and the settling run of the loop bench ties them to ground, although its oscillator has no code ends set and its factor is exactly one whatever the inputs read. The model's test deck, which leaves the inputs of a second instance open, starts from uic.

Shown by a two-instance deck with a code step (OpenVAF and ngspice, no corner).
