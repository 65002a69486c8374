# Sampled ota1 noise overstated when referred from the integrator output

Cause: in .noise the first integrator is a continuous-time capacitive amplifier with a signal gain of Cs1/Ci1 and a noise gain of about (Ci1 + Cs1 + Cp + Cin)/Ci1. Dividing the wideband output noise by the signal gain gave 43 uVrms of sampled ota1 thermal noise, and the in-band flicker came out about five times too high in the same way. In the clocked circuit only the summing-node voltage at the moment p2 opens stays in the integrator, as (Cs1 + Cp) times that voltage.

Fix: the noise bench takes ota1, trimdac and bias noise at the differential summing node and multiplies it by (1 + Cp/Cs1), with Cp read from a replica of the bottom-plate node. The integrator output is used only for the signal gain and for the reference noise, which passes as signal.
