polynomial distortion of a 1 kHz sine, for the coherent FFT against ngspice fourier
* x + 0.012 x^2 + 0.032 x^3 at x = sin(wt) gives 0.006 at 2 kHz and 0.008 at 3 kHz
* over 1.024 at 1 kHz, a THD of 0.9766 %. The B-source's ^ takes the magnitude of a
* negative base, which would make the cube even, so the powers are products.
vin in 0 sin(0 1 1k)
bout out 0 v = v(in) + 0.012 * v(in) * v(in) + 0.032 * v(in) * v(in) * v(in)

.control
* fourier reads the last period, so the window is the last of five
let thd_frequency = 1k
let window_start = 4m
let window_stop = 5m
print thd_frequency window_start window_stop
tran 1u 5m 0 1u
wrdata thd_record.txt v(out)
fourier 1k v(out)
.endc
.end
