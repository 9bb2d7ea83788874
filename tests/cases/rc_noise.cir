resistor noise into a current source
.temp 27
.options sparse
Iin 0 out DC 0 AC 1
R1 out 0 10k
C1 out 0 1p
.control
set num_threads=1
noise v(out) iin dec 10 1 1e9
setplot noise1
write $rawfile inoise_spectrum onoise_spectrum
.endc
.end
